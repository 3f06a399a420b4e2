v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bootsw.sch -- bootstrapped input sampling switch
============================================================} -420 -560 0 0 0.35 0.35 {}
C {iopin.sym} -380 -240 0 0 {name=p1 lab=IN}
C {iopin.sym} -380 -200 0 0 {name=p2 lab=OUTS}
C {iopin.sym} -380 -160 0 0 {name=p3 lab=OUTF}
C {ipin.sym} -380 -120 0 0 {name=p4 lab=CK}
C {ipin.sym} -380 -80 0 0 {name=p5 lab=CKB}
C {iopin.sym} -380 -40 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -380 0 0 0 {name=p7 lab=VSSA}
T {switches} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -200 0 0 {name=MS L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 60 -170 0 1 {name=l2 sig_type=std_logic lab=OUTS}
C {lab_pin.sym} 20 -200 0 0 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} 60 -200 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {lvt, Ron about 100 ohm} -20 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MF L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 -170 0 1 {name=l6 sig_type=std_logic lab=OUTF}
C {lab_pin.sym} 280 -200 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {same as MS} 240 -155 0 0 0.2 0.2 {}
T {bootstrap capacitor} 600 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -200 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -230 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 -170 0 1 {name=l10 sig_type=std_logic lab=bot}
T {over 30 times the gate node} 580 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MBI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l11 sig_type=std_logic lab=bot}
C {lab_pin.sym} 920 -170 0 1 {name=l12 sig_type=std_logic lab=IN}
C {lab_pin.sym} 880 -200 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -200 0 1 {name=l14 sig_type=std_logic lab=VSSA}
T {follows IN in track} 840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -200 0 0 {name=MBK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -230 0 1 {name=l15 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1180 -170 0 1 {name=l16 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1140 -200 0 0 {name=l17 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1180 -200 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {holds bot while the gate rises} 1100 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -200 0 0 {name=MBG L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -230 0 1 {name=l19 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1440 -170 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1400 -200 0 0 {name=l21 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1440 -200 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {slow, after the gate} 1360 -155 0 0 0.2 0.2 {}
T {top plate to gate} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 200 0 0 {name=MC L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 60 230 0 1 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 200 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 60 200 0 1 {name=l26 sig_type=std_logic lab=top}
T {well on the top plate} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPU L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 230 0 1 {name=l28 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 200 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {weak, limits the kick on gate} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 230 0 1 {name=l32 sig_type=std_logic lab=bot}
C {lab_pin.sym} 540 200 0 0 {name=l33 sig_type=std_logic lab=CK}
C {lab_pin.sym} 580 200 0 1 {name=l34 sig_type=std_logic lab=VSSA}
T {turns MC on before bot rises} 500 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 0 {name=MPD2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 840 230 0 1 {name=l36 sig_type=std_logic lab=bot}
C {lab_pin.sym} 800 200 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 840 200 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {keeps pg at bot in track} 760 245 0 0 0.2 0.2 {}
T {gate off through a cascode} 1100 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 200 0 0 {name=MCAS L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 230 0 1 {name=l40 sig_type=std_logic lab=cas}
C {lab_pin.sym} 1140 200 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 200 0 1 {name=l42 sig_type=std_logic lab=VSSA}
T {wide lvt, small overdrive} 1100 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 200 0 0 {name=MOFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 1 {name=l43 sig_type=std_logic lab=cas}
C {lab_pin.sym} 1440 230 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1400 200 0 0 {name=l45 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1440 200 0 1 {name=l46 sig_type=std_logic lab=VSSA}
T {weak beside MCAS, keeps its stress low} 1360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MCP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 230 0 1 {name=l48 sig_type=std_logic lab=cas}
C {lab_pin.sym} 1660 200 0 0 {name=l49 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1700 200 0 1 {name=l50 sig_type=std_logic lab=VDDA}
T {cas at VDDA in track} 1620 245 0 0 0.2 0.2 {}
T {top plate recharge and clock doubler} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 600 0 0 {name=MCH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 570 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 60 630 0 1 {name=l52 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 600 0 0 {name=l53 sig_type=std_logic lab=dbl1}
C {lab_pin.sym} 60 600 0 1 {name=l54 sig_type=std_logic lab=VSSA}
T {25 ns to recharge} -20 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MD1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 630 0 1 {name=l56 sig_type=std_logic lab=dbl1}
C {lab_pin.sym} 280 600 0 0 {name=l57 sig_type=std_logic lab=dbl2}
C {lab_pin.sym} 320 600 0 1 {name=l58 sig_type=std_logic lab=VSSA}
T {cross-coupled} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MD2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 630 0 1 {name=l60 sig_type=std_logic lab=dbl2}
C {lab_pin.sym} 540 600 0 0 {name=l61 sig_type=std_logic lab=dbl1}
C {lab_pin.sym} 580 600 0 1 {name=l62 sig_type=std_logic lab=VSSA}
T {cross-coupled} 500 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 600 0 0 {name=CD1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l63 sig_type=std_logic lab=dbl1}
C {lab_pin.sym} 820 630 0 1 {name=l64 sig_type=std_logic lab=CKB}
T {with CV1, dbl1 swings} 760 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CV1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l65 sig_type=std_logic lab=dbl1}
C {lab_pin.sym} 1000 630 0 1 {name=l66 sig_type=std_logic lab=VSSA}
T {about 0.65 VDDA} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 600 0 0 {name=CD2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l67 sig_type=std_logic lab=dbl2}
C {lab_pin.sym} 1180 630 0 1 {name=l68 sig_type=std_logic lab=CK}
T {mirror of CD1} 1120 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 600 0 0 {name=CV2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 570 0 1 {name=l69 sig_type=std_logic lab=dbl2}
C {lab_pin.sym} 1360 630 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {wire loads} 0 860 0 0 0.3 0.3 {}
C {capa.sym} 40 960 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 40 930 0 0 {name=l71 sig_type=std_logic lab=IN}
C {lab_pin.sym} 40 990 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {capa.sym} 180 960 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 180 930 0 0 {name=l73 sig_type=std_logic lab=OUTS}
C {lab_pin.sym} 180 990 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {capa.sym} 320 960 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 320 930 0 0 {name=l75 sig_type=std_logic lab=OUTF}
C {lab_pin.sym} 320 990 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {capa.sym} 460 960 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 460 930 0 0 {name=l77 sig_type=std_logic lab=CK}
C {lab_pin.sym} 460 990 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {capa.sym} 600 960 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 600 930 0 0 {name=l79 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 600 990 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {capa.sym} 740 960 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 740 930 0 0 {name=l81 sig_type=std_logic lab=gate}
C {lab_pin.sym} 740 990 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {capa.sym} 880 960 0 0 {name=CW7 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 880 930 0 0 {name=l83 sig_type=std_logic lab=top}
C {lab_pin.sym} 880 990 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {capa.sym} 1020 960 0 0 {name=CW8 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1020 930 0 0 {name=l85 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1020 990 0 0 {name=l86 sig_type=std_logic lab=VSSA}
C {capa.sym} 1160 960 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1160 930 0 0 {name=l87 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1160 990 0 0 {name=l88 sig_type=std_logic lab=VSSA}
C {capa.sym} 1300 960 0 0 {name=CW10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 930 0 0 {name=l89 sig_type=std_logic lab=cas}
C {lab_pin.sym} 1300 990 0 0 {name=l90 sig_type=std_logic lab=VSSA}
C {capa.sym} 1440 960 0 0 {name=CW11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1440 930 0 0 {name=l91 sig_type=std_logic lab=dbl1}
C {lab_pin.sym} 1440 990 0 0 {name=l92 sig_type=std_logic lab=VSSA}
C {capa.sym} 1580 960 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1580 930 0 0 {name=l93 sig_type=std_logic lab=dbl2}
C {lab_pin.sym} 1580 990 0 0 {name=l94 sig_type=std_logic lab=VSSA}
T {The top plate swings to IN + VDDA, so MC has its n-well there and every
device that sees the boosted gate has VDDA at most across any two terminals.
CK and CKB must not overlap; the doubler relies on it.} 0 1080 0 0 0.2 0.2 {}
