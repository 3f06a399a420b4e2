v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
cmp.sch -- differential-difference StrongARM comparator with SR latch
==============================================================================} -400 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -440 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 -400 0 0 {name=p_INN lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p_REFP lab=REFP}
C {devices/ipin.sym} -400 -320 0 0 {name=p_REFN lab=REFN}
C {devices/ipin.sym} -400 -280 0 0 {name=p_CK lab=CK}
C {devices/opin.sym} -400 -240 0 0 {name=p_Q lab=Q}
C {devices/opin.sym} -400 -200 0 0 {name=p_QB lab=QB}
C {devices/iopin.sym} -400 -160 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -120 0 0 {name=p_VSSA lab=VSSA}
T {input pairs and tail} -40 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MINP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l_MINP_1 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l_MINP_2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l_MINP_3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l_MINP_4 sig_type=std_logic lab=VSSA}
T {1.7 mV sigma each} -40 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MREFN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l_MREFN_1 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l_MREFN_2 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l_MREFN_3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l_MREFN_4 sig_type=std_logic lab=VSSA}
T {same as MINP} 260 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MINN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l_MINN_1 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l_MINN_2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l_MINN_3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l_MINN_4 sig_type=std_logic lab=VSSA}
T {same as MINP} 560 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MREFP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l_MREFP_1 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l_MREFP_2 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l_MREFP_3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l_MREFP_4 sig_type=std_logic lab=VSSA}
T {same as MINP} 860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MTAIL L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_MTAIL_1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_MTAIL_2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_MTAIL_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_MTAIL_4 sig_type=std_logic lab=VSSA}
T {1.0 ns decision at ss_n40} -40 -155 0 0 0.2 0.2 {}
T {regenerative latch and reset} -40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l_MNL_1 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNL_2 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_MNL_3 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 20 100 0 1 {name=l_MNL_4 sig_type=std_logic lab=VSSA}
T {minimum L, fast regeneration} -40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l_MNR_1 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 280 100 0 0 {name=l_MNR_2 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 320 130 0 1 {name=l_MNR_3 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 320 100 0 1 {name=l_MNR_4 sig_type=std_logic lab=VSSA}
T {same as MNL} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l_MPL_1 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPL_2 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 620 70 0 1 {name=l_MPL_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 100 0 1 {name=l_MPL_4 sig_type=std_logic lab=VDDA}
T {minimum L, fast regeneration} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l_MPR_1 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 880 100 0 0 {name=l_MPR_2 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 920 70 0 1 {name=l_MPR_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 920 100 0 1 {name=l_MPR_4 sig_type=std_logic lab=VDDA}
T {same as MPL} 860 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MRSL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_MRSL_1 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_MRSL_2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_MRSL_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_MRSL_4 sig_type=std_logic lab=VDDA}
T {resets in under 1 ns} -40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MRSR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l_MRSR_1 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 280 300 0 0 {name=l_MRSR_2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_MRSR_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 300 0 1 {name=l_MRSR_4 sig_type=std_logic lab=VDDA}
T {resets in under 1 ns} 260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MRDL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l_MRDL_1 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_MRDL_2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_MRDL_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 300 0 1 {name=l_MRDL_4 sig_type=std_logic lab=VDDA}
T {clears dl between decisions} 560 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MRDR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 1 {name=l_MRDR_1 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 880 300 0 0 {name=l_MRDR_2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 920 270 0 1 {name=l_MRDR_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 920 300 0 1 {name=l_MRDR_4 sig_type=std_logic lab=VDDA}
T {clears dr between decisions} 860 345 0 0 0.2 0.2 {}
T {set and reset drivers} -40 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MSETP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_MSETP_1 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_MSETP_2 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_MSETP_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_MSETP_4 sig_type=std_logic lab=VDDA}
T {weak pull-up, light load} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MSETN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l_MSETN_1 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 280 600 0 0 {name=l_MSETN_2 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 320 630 0 1 {name=l_MSETN_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 600 0 1 {name=l_MSETN_4 sig_type=std_logic lab=VSSA}
T {low threshold ignores dip} 260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MRSTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l_MRSTP_1 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 580 600 0 0 {name=l_MRSTP_2 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 620 570 0 1 {name=l_MRSTP_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 600 0 1 {name=l_MRSTP_4 sig_type=std_logic lab=VDDA}
T {weak pull-up, light load} 560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MRSTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l_MRSTN_1 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 880 600 0 0 {name=l_MRSTN_2 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 920 630 0 1 {name=l_MRSTN_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 600 0 1 {name=l_MRSTN_4 sig_type=std_logic lab=VSSA}
T {low threshold ignores dip} 860 645 0 0 0.2 0.2 {}
T {NOR latch} -40 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MQP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l_MQP1_1 sig_type=std_logic lab=qs}
C {devices/lab_pin.sym} -20 900 0 0 {name=l_MQP1_2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 870 0 1 {name=l_MQP1_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 900 0 1 {name=l_MQP1_4 sig_type=std_logic lab=VDDA}
T {series pair, twice N} -40 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MQP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l_MQP2_1 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 280 900 0 0 {name=l_MQP2_2 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 320 870 0 1 {name=l_MQP2_3 sig_type=std_logic lab=qs}
C {devices/lab_pin.sym} 320 900 0 1 {name=l_MQP2_4 sig_type=std_logic lab=VDDA}
T {series pair, twice N} 260 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MQN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l_MQN1_1 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 580 900 0 0 {name=l_MQN1_2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 620 930 0 1 {name=l_MQN1_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 900 0 1 {name=l_MQN1_4 sig_type=std_logic lab=VSSA}
T {pull-down, light load} 560 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MQN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l_MQN2_1 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 880 900 0 0 {name=l_MQN2_2 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 920 930 0 1 {name=l_MQN2_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 900 0 1 {name=l_MQN2_4 sig_type=std_logic lab=VSSA}
T {pull-down, light load} 860 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MQBP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l_MQBP1_1 sig_type=std_logic lab=qbs}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l_MQBP1_2 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l_MQBP1_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l_MQBP1_4 sig_type=std_logic lab=VDDA}
T {series pair, twice N} -40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MQBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l_MQBP2_1 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l_MQBP2_2 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l_MQBP2_3 sig_type=std_logic lab=qbs}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l_MQBP2_4 sig_type=std_logic lab=VDDA}
T {series pair, twice N} 260 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MQBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l_MQBN1_1 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l_MQBN1_2 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l_MQBN1_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l_MQBN1_4 sig_type=std_logic lab=VSSA}
T {pull-down, light load} 560 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MQBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l_MQBN2_1 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l_MQBN2_2 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l_MQBN2_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l_MQBN2_4 sig_type=std_logic lab=VSSA}
T {pull-down, light load} 860 1145 0 0 0.2 0.2 {}
T {output drivers} -40 1290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MOQP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l_MOQP_1 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l_MOQP_2 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l_MOQP_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l_MOQP_4 sig_type=std_logic lab=VDDA}
T {drives 30 fF load} -40 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MOQN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l_MOQN_1 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l_MOQN_2 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l_MOQN_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l_MOQN_4 sig_type=std_logic lab=VSSA}
T {drives 30 fF load} 260 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MOQBP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l_MOQBP_1 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l_MOQBP_2 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l_MOQBP_3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l_MOQBP_4 sig_type=std_logic lab=VDDA}
T {same as MOQP} 560 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MOQBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l_MOQBN_1 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l_MOQBN_2 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l_MOQBN_3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l_MOQBN_4 sig_type=std_logic lab=VSSA}
T {same as MOQN} 860 1445 0 0 0.2 0.2 {}
T {wire loads} 1360 -510 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 -400 0 0 {name=CW_INP m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l_CW_INP_p sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l_CW_INP_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1480 -400 0 0 {name=CW_INN m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l_CW_INN_p sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1480 -370 0 0 {name=l_CW_INN_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1560 -400 0 0 {name=CW_REFP m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1560 -430 0 0 {name=l_CW_REFP_p sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1560 -370 0 0 {name=l_CW_REFP_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1640 -400 0 0 {name=CW_REFN m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1640 -430 0 0 {name=l_CW_REFN_p sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1640 -370 0 0 {name=l_CW_REFN_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1720 -400 0 0 {name=CW_CK m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l_CW_CK_p sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l_CW_CK_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1800 -400 0 0 {name=CW_Q m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l_CW_Q_p sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l_CW_Q_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1880 -400 0 0 {name=CW_QB m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1880 -430 0 0 {name=l_CW_QB_p sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1880 -370 0 0 {name=l_CW_QB_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1960 -400 0 0 {name=CW_tail m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1960 -430 0 0 {name=l_CW_tail_p sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1960 -370 0 0 {name=l_CW_tail_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2040 -400 0 0 {name=CW_dl m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 2040 -430 0 0 {name=l_CW_dl_p sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 2040 -370 0 0 {name=l_CW_dl_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2120 -400 0 0 {name=CW_dr m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l_CW_dr_p sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l_CW_dr_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1400 -280 0 0 {name=CW_outl m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l_CW_outl_p sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 1400 -250 0 0 {name=l_CW_outl_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1480 -280 0 0 {name=CW_outr m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1480 -310 0 0 {name=l_CW_outr_p sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l_CW_outr_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1560 -280 0 0 {name=CW_set m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1560 -310 0 0 {name=l_CW_set_p sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1560 -250 0 0 {name=l_CW_set_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1640 -280 0 0 {name=CW_rst m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1640 -310 0 0 {name=l_CW_rst_p sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1640 -250 0 0 {name=l_CW_rst_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1720 -280 0 0 {name=CW_qi m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1720 -310 0 0 {name=l_CW_qi_p sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l_CW_qi_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1800 -280 0 0 {name=CW_qbi m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 -310 0 0 {name=l_CW_qbi_p sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 1800 -250 0 0 {name=l_CW_qbi_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1880 -280 0 0 {name=CW_qs m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1880 -310 0 0 {name=l_CW_qs_p sig_type=std_logic lab=qs}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l_CW_qs_m sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1960 -280 0 0 {name=CW_qbs m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1960 -310 0 0 {name=l_CW_qbs_p sig_type=std_logic lab=qbs}
C {devices/lab_pin.sym} 1960 -250 0 0 {name=l_CW_qbs_m sig_type=std_logic lab=VSSA}
