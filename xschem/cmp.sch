v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
cmp.sch -- differential-difference StrongARM comparator with SR latch
==============================================================================} -420 -700 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -440 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 -400 0 0 {name=p_INN lab=INN}
C {devices/ipin.sym} -400 -360 0 0 {name=p_REFP lab=REFP}
C {devices/ipin.sym} -400 -320 0 0 {name=p_REFN lab=REFN}
C {devices/ipin.sym} -400 -280 0 0 {name=p_CK lab=CK}
C {devices/opin.sym} -400 -240 0 0 {name=p_Q lab=Q}
C {devices/opin.sym} -400 -200 0 0 {name=p_QB lab=QB}
C {devices/iopin.sym} -400 -160 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -120 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MINP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -60 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MREFN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l3 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 420 -60 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -60 0 1 {name=MINN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -60 0 1 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 -60 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 880 -60 0 1 {name=MREFP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -60 0 1 {name=l7 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 860 -60 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 620 90 0 0 {name=MTAIL L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} 640 90 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 320 -240 0 0 {name=MNL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -240 0 0 {name=l11 sig_type=std_logic lab=outr}
C {lab_pin.sym} 340 -240 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 -240 0 1 {name=MNR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -240 0 1 {name=l13 sig_type=std_logic lab=outl}
C {lab_pin.sym} 940 -240 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MPL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -400 0 0 {name=l15 sig_type=std_logic lab=outr}
C {lab_pin.sym} 340 -400 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 -400 0 1 {name=MPR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -400 0 1 {name=l17 sig_type=std_logic lab=outl}
C {lab_pin.sym} 940 -400 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 140 -400 0 0 {name=MRSL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -400 0 0 {name=l19 sig_type=std_logic lab=CK}
C {lab_pin.sym} 160 -400 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 1 {name=MRSR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -400 0 1 {name=l21 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1120 -400 0 0 {name=l22 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -40 -220 0 0 {name=MRDL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -220 0 0 {name=l23 sig_type=std_logic lab=CK}
C {lab_pin.sym} -20 -220 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -220 0 1 {name=MRDR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -220 0 1 {name=l25 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1300 -220 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MSETP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l27 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1520 -400 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MSETN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -240 0 0 {name=l29 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1520 -240 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -400 0 0 {name=MRSTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -400 0 0 {name=l31 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1780 -400 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -240 0 0 {name=MRSTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -240 0 0 {name=l33 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1780 -240 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -420 0 0 {name=MQP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -420 0 0 {name=l35 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2060 -420 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -320 0 0 {name=MQP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -320 0 0 {name=l37 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2060 -320 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -180 0 0 {name=MQN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l39 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2060 -180 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -180 0 1 {name=MQN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -180 0 1 {name=l41 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2220 -180 0 0 {name=l42 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -420 0 0 {name=MQBP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -420 0 0 {name=l43 sig_type=std_logic lab=set}
C {lab_pin.sym} 2460 -420 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -320 0 0 {name=MQBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -320 0 0 {name=l45 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2460 -320 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -180 0 0 {name=MQBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 0 {name=l47 sig_type=std_logic lab=set}
C {lab_pin.sym} 2460 -180 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -180 0 1 {name=MQBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -180 0 1 {name=l49 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2620 -180 0 0 {name=l50 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -400 0 0 {name=MOQP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 -400 0 0 {name=l51 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2880 -400 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -240 0 0 {name=MOQN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 -240 0 0 {name=l53 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2880 -240 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -400 0 0 {name=MOQBP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -400 0 0 {name=l55 sig_type=std_logic lab=qi}
C {lab_pin.sym} 3140 -400 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -240 0 0 {name=MOQBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -240 0 0 {name=l57 sig_type=std_logic lab=qi}
C {lab_pin.sym} 3140 -240 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 0 400 0 0 {name=CW_INP m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 370 0 0 {name=l59 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 430 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 140 400 0 0 {name=CW_INN m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 140 370 0 0 {name=l61 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 430 0 0 {name=l62 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 280 400 0 0 {name=CW_REFP m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 370 0 0 {name=l63 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 280 430 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 420 400 0 0 {name=CW_REFN m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 420 370 0 0 {name=l65 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 420 430 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 560 400 0 0 {name=CW_CK m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 560 370 0 0 {name=l67 sig_type=std_logic lab=CK}
C {lab_pin.sym} 560 430 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 700 400 0 0 {name=CW_Q m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 700 370 0 0 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 430 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 840 400 0 0 {name=CW_QB m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 840 370 0 0 {name=l71 sig_type=std_logic lab=QB}
C {lab_pin.sym} 840 430 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 980 400 0 0 {name=CW_tail m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 370 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 430 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1120 400 0 0 {name=CW_dl m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1120 370 0 0 {name=l75 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1120 430 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1260 400 0 0 {name=CW_dr m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1260 370 0 0 {name=l77 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1260 430 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 0 560 0 0 {name=CW_outl m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 530 0 0 {name=l79 sig_type=std_logic lab=outl}
C {lab_pin.sym} 0 590 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 140 560 0 0 {name=CW_outr m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 140 530 0 0 {name=l81 sig_type=std_logic lab=outr}
C {lab_pin.sym} 140 590 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 280 560 0 0 {name=CW_set m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 530 0 0 {name=l83 sig_type=std_logic lab=set}
C {lab_pin.sym} 280 590 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 420 560 0 0 {name=CW_rst m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 530 0 0 {name=l85 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 590 0 0 {name=l86 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 560 560 0 0 {name=CW_qi m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 530 0 0 {name=l87 sig_type=std_logic lab=qi}
C {lab_pin.sym} 560 590 0 0 {name=l88 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 700 560 0 0 {name=CW_qbi m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 530 0 0 {name=l89 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 700 590 0 0 {name=l90 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 840 560 0 0 {name=CW_qs m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 840 530 0 0 {name=l91 sig_type=std_logic lab=qs}
C {lab_pin.sym} 840 590 0 0 {name=l92 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 980 560 0 0 {name=CW_qbs m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 530 0 0 {name=l93 sig_type=std_logic lab=qbs}
C {lab_pin.sym} 980 590 0 0 {name=l94 sig_type=std_logic lab=VSSA}
N 340 -500 340 -430 {lab=VDDA}
N 160 -500 160 -430 {lab=VDDA}
N -20 -500 -20 -250 {lab=VDDA}
N 340 -370 340 -320 {lab=outl}
N 340 -320 340 -270 {lab=outl}
N 160 -370 160 -320 {lab=outl}
N 160 -320 340 -320 {lab=outl}
N 340 -210 340 -140 {lab=dl}
N -20 -190 -20 -140 {lab=dl}
N 220 -140 220 -90 {lab=dl}
N 420 -140 420 -90 {lab=dl}
N -20 -140 220 -140 {lab=dl}
N 220 -140 340 -140 {lab=dl}
N 340 -140 420 -140 {lab=dl}
N 220 -30 220 10 {lab=tail}
N 420 -30 420 10 {lab=tail}
N 940 -500 940 -430 {lab=VDDA}
N 1120 -500 1120 -430 {lab=VDDA}
N 1300 -500 1300 -250 {lab=VDDA}
N 940 -370 940 -320 {lab=outr}
N 940 -320 940 -270 {lab=outr}
N 1120 -370 1120 -320 {lab=outr}
N 1120 -320 940 -320 {lab=outr}
N 940 -210 940 -140 {lab=dr}
N 1300 -190 1300 -140 {lab=dr}
N 1060 -140 1060 -90 {lab=dr}
N 860 -140 860 -90 {lab=dr}
N 860 -140 940 -140 {lab=dr}
N 940 -140 1060 -140 {lab=dr}
N 1060 -140 1300 -140 {lab=dr}
N 1060 -30 1060 10 {lab=tail}
N 860 -30 860 10 {lab=tail}
N 640 60 640 10 {lab=tail}
N 220 10 420 10 {lab=tail}
N 420 10 640 10 {lab=tail}
N 640 10 860 10 {lab=tail}
N 860 10 1060 10 {lab=tail}
N 640 120 640 180 {lab=VSSA}
N 1520 -500 1520 -430 {lab=VDDA}
N 1520 -370 1520 -320 {lab=set}
N 1520 -320 1520 -270 {lab=set}
N 1520 -210 1520 -100 {lab=VSSA}
N 1780 -500 1780 -430 {lab=VDDA}
N 1780 -370 1780 -320 {lab=rst}
N 1780 -320 1780 -270 {lab=rst}
N 1780 -210 1780 -100 {lab=VSSA}
N 2060 -500 2060 -450 {lab=VDDA}
N 2060 -390 2060 -350 {lab=qs}
N 2060 -290 2060 -250 {lab=qi}
N 2060 -250 2060 -210 {lab=qi}
N 2060 -250 2220 -250 {lab=qi}
N 2220 -250 2220 -210 {lab=qi}
N 2060 -150 2060 -100 {lab=VSSA}
N 2220 -150 2220 -100 {lab=VSSA}
N 2460 -500 2460 -450 {lab=VDDA}
N 2460 -390 2460 -350 {lab=qbs}
N 2460 -290 2460 -250 {lab=qbi}
N 2460 -250 2460 -210 {lab=qbi}
N 2460 -250 2620 -250 {lab=qbi}
N 2620 -250 2620 -210 {lab=qbi}
N 2460 -150 2460 -100 {lab=VSSA}
N 2620 -150 2620 -100 {lab=VSSA}
N 2880 -500 2880 -430 {lab=VDDA}
N 2880 -370 2880 -320 {lab=Q}
N 2880 -320 2880 -270 {lab=Q}
N 2880 -210 2880 -100 {lab=VSSA}
N 3140 -500 3140 -430 {lab=VDDA}
N 3140 -370 3140 -320 {lab=QB}
N 3140 -320 3140 -270 {lab=QB}
N 3140 -210 3140 -100 {lab=VSSA}
N -20 -500 160 -500 {lab=VDDA}
N 160 -500 340 -500 {lab=VDDA}
N 340 -500 940 -500 {lab=VDDA}
N 940 -500 1120 -500 {lab=VDDA}
N 1120 -500 1300 -500 {lab=VDDA}
N 1300 -500 1520 -500 {lab=VDDA}
N 1520 -500 1780 -500 {lab=VDDA}
N 1780 -500 2060 -500 {lab=VDDA}
N 2060 -500 2460 -500 {lab=VDDA}
N 2460 -500 2880 -500 {lab=VDDA}
N 2880 -500 3140 -500 {lab=VDDA}
N 1520 -100 1780 -100 {lab=VSSA}
N 1780 -100 2060 -100 {lab=VSSA}
N 2060 -100 2220 -100 {lab=VSSA}
N 2220 -100 2460 -100 {lab=VSSA}
N 2460 -100 2620 -100 {lab=VSSA}
N 2620 -100 2880 -100 {lab=VSSA}
N 2880 -100 3140 -100 {lab=VSSA}
C {lab_pin.sym} 340 -320 0 1 {name=l95 sig_type=std_logic lab=outl}
C {lab_pin.sym} 940 -320 0 0 {name=l96 sig_type=std_logic lab=outr}
C {lab_pin.sym} 640 10 0 1 {name=l97 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 -320 0 1 {name=l98 sig_type=std_logic lab=set}
C {lab_pin.sym} 1780 -320 0 1 {name=l99 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2220 -250 0 1 {name=l100 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2620 -250 0 1 {name=l101 sig_type=std_logic lab=qbi}
C {lab_pin.sym} 2880 -320 0 1 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3140 -320 0 1 {name=l103 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 -500 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 -100 0 0 {name=l105 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 180 0 0 {name=l106 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 -210 0 0 {name=l107 sig_type=std_logic lab=dl}
C {lab_pin.sym} 940 -210 0 0 {name=l108 sig_type=std_logic lab=dr}
C {lab_pin.sym} 2060 -390 0 0 {name=l109 sig_type=std_logic lab=qs}
C {lab_pin.sym} 2460 -390 0 0 {name=l110 sig_type=std_logic lab=qbs}
T {minimum L, fast regeneration} 130 -355 0 0 0.2 0.2 {}
T {resets in under 1 ns} -50 -355 0 0 0.2 0.2 {}
T {minimum L, fast regeneration} 130 -195 0 0 0.2 0.2 {}
T {clears dl between decisions} -230 -175 0 0 0.2 0.2 {}
T {1.7 mV sigma each} 10 -15 0 0 0.2 0.2 {}
T {same as MINP} 210 -15 0 0 0.2 0.2 {}
T {same as MPL} 990 -367 0 0 0.2 0.2 {}
T {resets in under 1 ns} 1170 -367 0 0 0.2 0.2 {}
T {same as MNL} 990 -207 0 0 0.2 0.2 {}
T {clears dr between decisions} 1350 -187 0 0 0.2 0.2 {}
T {same as MINP} 1110 -27 0 0 0.2 0.2 {}
T {same as MINP} 910 -27 0 0 0.2 0.2 {}
T {1.0 ns decision at ss_n40} 650 123 0 0 0.2 0.2 {}
T {StrongARM, differential-difference inputs} -60 -560 0 0 0.25 0.25 {}
T {weak pull-up, light load} 1530 -367 0 0 0.2 0.2 {}
T {low threshold ignores dip} 1530 -207 0 0 0.2 0.2 {}
T {set driver} 1460 -560 0 0 0.25 0.25 {}
T {weak pull-up, light load} 1790 -367 0 0 0.2 0.2 {}
T {low threshold ignores dip} 1790 -207 0 0 0.2 0.2 {}
T {reset driver} 1720 -560 0 0 0.25 0.25 {}
T {series pair, twice N} 2070 -387 0 0 0.2 0.2 {}
T {series pair, twice N} 2070 -287 0 0 0.2 0.2 {}
T {pull-down, light load} 2070 -147 0 0 0.2 0.2 {}
T {pull-down, light load} 2270 -147 0 0 0.2 0.2 {}
T {NOR latch, qi} 2000 -560 0 0 0.25 0.25 {}
T {series pair, twice N} 2470 -387 0 0 0.2 0.2 {}
T {series pair, twice N} 2470 -287 0 0 0.2 0.2 {}
T {pull-down, light load} 2470 -147 0 0 0.2 0.2 {}
T {pull-down, light load} 2670 -147 0 0 0.2 0.2 {}
T {NOR latch, qbi} 2400 -560 0 0 0.25 0.25 {}
T {drives 30 fF load} 2890 -367 0 0 0.2 0.2 {}
T {drives 30 fF load} 2890 -207 0 0 0.2 0.2 {}
T {output Q} 2820 -560 0 0 0.25 0.25 {}
T {same as MOQP} 3150 -367 0 0 0.2 0.2 {}
T {same as MOQN} 3150 -207 0 0 0.2 0.2 {}
T {output QB} 3080 -560 0 0 0.25 0.25 {}
T {wire loads} 0 330 0 0 0.3 0.3 {}
