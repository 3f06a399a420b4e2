v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
boostn.sch -- booster for the PMOS cascodes
============================================================} -20 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=SPP}
C {ipin.sym} -400 -10 0 0 {name=p4 lab=SPN}
C {opin.sym} -250 20 0 0 {name=p5 lab=GPP}
C {opin.sym} -250 50 0 0 {name=p6 lab=GPN}
C {ipin.sym} -400 80 0 0 {name=p7 lab=VCP}
C {opin.sym} -250 110 0 0 {name=p8 lab=CMO}
C {ipin.sym} -400 140 0 0 {name=p9 lab=CMI}
C {ipin.sym} -400 170 0 0 {name=p10 lab=VBP}
C {ipin.sym} -400 200 0 0 {name=p11 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {tail: 4 VBN fingers, 40 uA} 245 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=FP}
C {lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=SPP}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSSA}
T {input: long, 150 MHz unity gain} 505 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=FN}
C {lab_pin.sym} 740 30 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=SPN}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSSA}
T {input: long, 150 MHz unity gain} 765 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M4 L=0.5 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l13 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {folding source: 40 uA off VBP} 1025 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5 L=0.5 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 170 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 200 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {folding source: 40 uA off VBP} 245 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M6 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l21 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 480 170 0 0 {name=l22 sig_type=std_logic lab=FP}
C {lab_pin.sym} 440 200 0 0 {name=l23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {cascode: core density on VCP} 505 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=M7 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l25 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 740 170 0 0 {name=l26 sig_type=std_logic lab=FN}
C {lab_pin.sym} 700 200 0 0 {name=l27 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 740 200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {cascode: core density on VCP} 765 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l29 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1000 230 0 0 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 200 0 0 {name=l31 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 1000 200 0 0 {name=l32 sig_type=std_logic lab=VSSA}
T {load: 16 uA, long for gain} 1025 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 220 430 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 180 400 0 0 {name=l35 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=VSSA}
T {load: 16 uA, long for gain} 245 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=M10 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 430 0 0 {name=l37 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 370 0 0 {name=l38 sig_type=std_logic lab=CA}
C {lab_pin.sym} 440 400 0 0 {name=l39 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 480 400 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {CM sense: wide for a small offset} 505 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=M11 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l41 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 740 370 0 0 {name=l42 sig_type=std_logic lab=CA}
C {lab_pin.sym} 700 400 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 740 400 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {CM reference at VCP} 765 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=M12 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 430 0 0 {name=l45 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1000 370 0 0 {name=l46 sig_type=std_logic lab=CB}
C {lab_pin.sym} 960 400 0 0 {name=l47 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 1000 400 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {CM sense: wide for a small offset} 1025 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=M13 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 220 570 0 0 {name=l50 sig_type=std_logic lab=CB}
C {lab_pin.sym} 180 600 0 0 {name=l51 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 220 600 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {CM reference at VCP} 245 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=M14 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l53 sig_type=std_logic lab=CA}
C {lab_pin.sym} 480 570 0 0 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 600 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 600 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {CM tail: 40 uA} 505 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M15 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l57 sig_type=std_logic lab=CB}
C {lab_pin.sym} 740 570 0 0 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 600 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 600 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {CM tail: 40 uA} 765 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M16 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l61 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 1000 630 0 0 {name=l62 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 600 0 0 {name=l63 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 1000 600 0 0 {name=l64 sig_type=std_logic lab=VSSA}
T {CM diode: two load fingers} 1025 635 0 0 0.2 0.2 {}
C {capa.sym} 200 900 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 870 0 0 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 930 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {capa.sym} 340 900 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 340 870 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 930 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 900 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 480 870 0 0 {name=l69 sig_type=std_logic lab=FP}
C {lab_pin.sym} 480 930 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {capa.sym} 620 900 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 620 870 0 0 {name=l71 sig_type=std_logic lab=SPP}
C {lab_pin.sym} 620 930 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {capa.sym} 760 900 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 760 870 0 0 {name=l73 sig_type=std_logic lab=FN}
C {lab_pin.sym} 760 930 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {capa.sym} 900 900 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 870 0 0 {name=l75 sig_type=std_logic lab=SPN}
C {lab_pin.sym} 900 930 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {capa.sym} 1040 900 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1040 870 0 0 {name=l77 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 930 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {capa.sym} 1180 900 0 0 {name=CW8 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1180 870 0 0 {name=l79 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1180 930 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {capa.sym} 1320 900 0 0 {name=CW9 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1320 870 0 0 {name=l81 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 930 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {capa.sym} 1460 900 0 0 {name=CW10 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1460 870 0 0 {name=l83 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 1460 930 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {capa.sym} 200 1060 0 0 {name=CW11 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 200 1030 0 0 {name=l85 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 200 1090 0 0 {name=l86 sig_type=std_logic lab=VSSA}
C {capa.sym} 340 1060 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 340 1030 0 0 {name=l87 sig_type=std_logic lab=CA}
C {lab_pin.sym} 340 1090 0 0 {name=l88 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 1060 0 0 {name=CW13 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 480 1030 0 0 {name=l89 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 480 1090 0 0 {name=l90 sig_type=std_logic lab=VSSA}
C {capa.sym} 620 1060 0 0 {name=CW14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 1030 0 0 {name=l91 sig_type=std_logic lab=CB}
C {lab_pin.sym} 620 1090 0 0 {name=l92 sig_type=std_logic lab=VSSA}
T {wire loads} 200 830 0 0 0.3 0.3 {}
