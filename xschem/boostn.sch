v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
boostn.sch -- booster for the PMOS cascodes
============================================================} -420 -470 0 0 0.4 0.4 {}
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
C {capa.sym} 200 900 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {capa.sym} 340 900 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {capa.sym} 480 900 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {capa.sym} 620 900 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {capa.sym} 760 900 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
C {capa.sym} 900 900 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1040 900 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1180 900 0 0 {name=CW8 m=1 value=10f lvs_ignore=open}
C {capa.sym} 1320 900 0 0 {name=CW9 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1460 900 0 0 {name=CW10 m=1 value=10f lvs_ignore=open}
C {capa.sym} 200 1060 0 0 {name=CW11 m=1 value=5f lvs_ignore=open}
C {capa.sym} 340 1060 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {capa.sym} 480 1060 0 0 {name=CW13 m=1 value=5f lvs_ignore=open}
C {capa.sym} 620 1060 0 0 {name=CW14 m=1 value=2f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M4 L=0.5 W=44 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 36 uA off VBP} 230 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -260 0 1 {name=M5 L=0.5 W=44 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 36 uA off VBP} 1030 -295 0 1 0.2 0.2 {}
C {lab_pin.sym} 180 -260 0 0 {name=l1001 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1080 -260 0 1 {name=l1002 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=M6 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCP} 230 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -160 0 1 {name=M7 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCP} 1030 -195 0 1 0.2 0.2 {}
C {lab_pin.sym} 180 -160 0 0 {name=l1003 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1080 -160 0 1 {name=l1004 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M8 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load: 15 uA, L 2 for gain} 230 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -40 0 1 {name=M9 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load: 15 uA, L 2 for gain} 1030 -75 0 1 0.2 0.2 {}
C {lab_pin.sym} 180 -40 0 0 {name=l1005 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 1080 -40 0 1 {name=l1006 sig_type=std_logic lab=CMI}
C {sky130_fd_pr/nfet_01v8.sym} 430 -120 0 0 {name=M2 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input: 120 MHz unity gain at ss_85} 460 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 830 -120 0 1 {name=M3 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input: 120 MHz unity gain at ss_85} 800 -155 0 1 0.2 0.2 {}
C {lab_pin.sym} 410 -120 0 0 {name=l1007 sig_type=std_logic lab=SPP}
C {lab_pin.sym} 850 -120 0 1 {name=l1008 sig_type=std_logic lab=SPN}
C {sky130_fd_pr/nfet_01v8.sym} 610 0 0 0 {name=M1 L=1 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail: 4 VBN fingers, 42 uA} 640 -35 0 0 0.2 0.2 {}
C {lab_pin.sym} 590 0 0 0 {name=l1009 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1230 -120 0 0 {name=M10 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM sense: wide for a small offset} 1260 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1610 -120 0 1 {name=M11 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM reference at VCP} 1580 -155 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -120 0 1 {name=M12 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM sense: wide for a small offset} 2120 -155 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1770 -120 0 0 {name=M13 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM reference at VCP} 1800 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1210 -120 0 0 {name=l1010 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 2170 -120 0 1 {name=l1011 sig_type=std_logic lab=GPN}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -260 0 0 {name=M14 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CM tail: 33 uA, balances the loads} 1430 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -260 0 0 {name=M15 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CM tail: 33 uA, balances the loads} 1970 -295 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -260 0 0 {name=l1012 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 -260 0 0 {name=l1013 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 1670 0 0 0 {name=M16 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CM diode: two loads, L 2} 1700 -35 0 0 0.2 0.2 {}
N 220 -320 1040 -320 {lab=VDDA}
N 1040 -320 1420 -320 {lab=VDDA}
N 1420 -320 1960 -320 {lab=VDDA}
N 220 80 630 80 {lab=VSSA}
N 630 80 1040 80 {lab=VSSA}
N 1040 80 1250 80 {lab=VSSA}
N 1250 80 1690 80 {lab=VSSA}
N 1690 80 2130 80 {lab=VSSA}
C {lab_pin.sym} 220 -320 0 0 {name=l1014 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 80 0 0 {name=l1015 sig_type=std_logic lab=VSSA}
N 220 -320 220 -290 {lab=VDDA}
N 1040 -320 1040 -290 {lab=VDDA}
N 1420 -320 1420 -290 {lab=VDDA}
N 1960 -320 1960 -290 {lab=VDDA}
N 220 -10 220 80 {lab=VSSA}
N 1040 -10 1040 80 {lab=VSSA}
N 630 30 630 80 {lab=VSSA}
N 1690 30 1690 80 {lab=VSSA}
N 1250 -90 1250 80 {lab=VSSA}
N 2130 -90 2130 80 {lab=VSSA}
N 220 -230 220 -210 {lab=FP}
N 220 -210 220 -190 {lab=FP}
C {lab_pin.sym} 220 -210 0 0 {name=l1016 sig_type=std_logic lab=FP}
N 1040 -230 1040 -210 {lab=FN}
N 1040 -210 1040 -190 {lab=FN}
C {lab_pin.sym} 1040 -210 0 1 {name=l1017 sig_type=std_logic lab=FN}
N 220 -130 220 -100 {lab=GPP}
N 220 -100 220 -70 {lab=GPP}
C {lab_pin.sym} 220 -100 0 0 {name=l1018 sig_type=std_logic lab=GPP}
N 1040 -130 1040 -100 {lab=GPN}
N 1040 -100 1040 -70 {lab=GPN}
C {lab_pin.sym} 1040 -100 0 1 {name=l1019 sig_type=std_logic lab=GPN}
N 220 -210 450 -210 {lab=FP}
N 450 -210 450 -150 {lab=FP}
N 1040 -210 810 -210 {lab=FN}
N 810 -210 810 -150 {lab=FN}
N 450 -90 450 -60 {lab=TAIL}
N 450 -60 630 -60 {lab=TAIL}
N 810 -90 810 -60 {lab=TAIL}
N 810 -60 630 -60 {lab=TAIL}
N 630 -60 630 -30 {lab=TAIL}
C {lab_pin.sym} 630 -60 0 1 {name=l1020 sig_type=std_logic lab=TAIL}
N 220 -260 220 -290 {lab=VDDA}
N 1040 -260 1040 -290 {lab=VDDA}
N 1420 -260 1420 -290 {lab=VDDA}
N 1960 -260 1960 -290 {lab=VDDA}
N 220 -40 220 -10 {lab=VSSA}
N 1040 -40 1040 -10 {lab=VSSA}
N 630 0 630 30 {lab=VSSA}
N 1690 0 1690 30 {lab=VSSA}
N 220 -160 310 -160 {lab=VDDA}
C {lab_pin.sym} 310 -160 0 1 {name=l1021 sig_type=std_logic lab=VDDA}
N 1040 -160 950 -160 {lab=VDDA}
C {lab_pin.sym} 950 -160 0 0 {name=l1022 sig_type=std_logic lab=VDDA}
N 450 -120 630 -120 {lab=VSSA}
N 630 -120 810 -120 {lab=VSSA}
N 630 -120 630 -95 {lab=VSSA}
C {lab_pin.sym} 630 -95 0 1 {name=l1023 sig_type=std_logic lab=VSSA}
N 1250 -120 1420 -120 {lab=VDDA}
N 1420 -120 1590 -120 {lab=VDDA}
N 1420 -120 1420 -95 {lab=VDDA}
C {lab_pin.sym} 1420 -95 0 1 {name=l1024 sig_type=std_logic lab=VDDA}
N 1790 -120 1960 -120 {lab=VDDA}
N 1960 -120 2130 -120 {lab=VDDA}
N 1960 -120 1960 -95 {lab=VDDA}
C {lab_pin.sym} 1960 -95 0 1 {name=l1025 sig_type=std_logic lab=VDDA}
N 1250 -150 1250 -190 {lab=CA}
N 1250 -190 1420 -190 {lab=CA}
N 1420 -190 1590 -190 {lab=CA}
N 1590 -190 1590 -150 {lab=CA}
N 1420 -230 1420 -190 {lab=CA}
C {lab_pin.sym} 1420 -190 0 1 {name=l1026 sig_type=std_logic lab=CA}
N 1790 -150 1790 -190 {lab=CB}
N 1790 -190 1960 -190 {lab=CB}
N 1960 -190 2130 -190 {lab=CB}
N 2130 -190 2130 -150 {lab=CB}
N 1960 -230 1960 -190 {lab=CB}
C {lab_pin.sym} 1960 -190 0 1 {name=l1027 sig_type=std_logic lab=CB}
N 1590 -90 1590 -60 {lab=CMO}
N 1590 -60 1650 -60 {lab=CMO}
N 1650 -60 1690 -60 {lab=CMO}
N 1690 -60 1790 -60 {lab=CMO}
N 1790 -60 1790 -90 {lab=CMO}
N 1690 -30 1690 -60 {lab=CMO}
N 1650 0 1650 -60 {lab=CMO}
C {lab_pin.sym} 1690 -60 0 1 {name=l1028 sig_type=std_logic lab=CMO}
N 1630 -120 1690 -120 {lab=VCP}
N 1690 -120 1750 -120 {lab=VCP}
N 1690 -120 1690 -95 {lab=VCP}
C {lab_pin.sym} 1690 -95 0 1 {name=l1029 sig_type=std_logic lab=VCP}
T {booster, mirrored about its input pair} 240 -370 0 0 0.25 0.25 {}
T {common-mode sense} 1190 -370 0 0 0.25 0.25 {}
C {lab_pin.sym} 200 870 0 0 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 930 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 870 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 930 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 870 0 0 {name=l69 sig_type=std_logic lab=FP}
C {lab_pin.sym} 480 930 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 870 0 0 {name=l71 sig_type=std_logic lab=SPP}
C {lab_pin.sym} 620 930 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 760 870 0 0 {name=l73 sig_type=std_logic lab=FN}
C {lab_pin.sym} 760 930 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 870 0 0 {name=l75 sig_type=std_logic lab=SPN}
C {lab_pin.sym} 900 930 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1040 870 0 0 {name=l77 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 930 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 870 0 0 {name=l79 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1180 930 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 870 0 0 {name=l81 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 930 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1460 870 0 0 {name=l83 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 1460 930 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 200 1030 0 0 {name=l85 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 200 1090 0 0 {name=l86 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 1030 0 0 {name=l87 sig_type=std_logic lab=CA}
C {lab_pin.sym} 340 1090 0 0 {name=l88 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 1030 0 0 {name=l89 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 480 1090 0 0 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1030 0 0 {name=l91 sig_type=std_logic lab=CB}
C {lab_pin.sym} 620 1090 0 0 {name=l92 sig_type=std_logic lab=VSSA}
T {wire loads} 200 830 0 0 0.3 0.3 {}
