v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
boostp.sch -- booster for the NMOS cascodes
============================================================} -420 -470 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=SNP}
C {ipin.sym} -400 -10 0 0 {name=p4 lab=SNN}
C {opin.sym} -250 20 0 0 {name=p5 lab=GNP}
C {opin.sym} -250 50 0 0 {name=p6 lab=GNN}
C {ipin.sym} -400 80 0 0 {name=p7 lab=VCN}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 0 0 {name=M8 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load: 10 uA, long for gain} 230 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -260 0 1 {name=M9 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load: 10 uA, long for gain} 1070 -295 0 1 0.2 0.2 {}
C {lab_pin.sym} 180 -260 0 0 {name=l1001 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 1120 -260 0 1 {name=l1002 sig_type=std_logic lab=CMI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -160 0 0 {name=M6 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCN} 230 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -160 0 1 {name=M7 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCN} 1070 -195 0 1 0.2 0.2 {}
C {lab_pin.sym} 180 -160 0 0 {name=l1003 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1120 -160 0 1 {name=l1004 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M4 L=1 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {folding sink: 3 VBN fingers, 30 uA} 230 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 1 {name=M5 L=1 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {folding sink: 3 VBN fingers, 30 uA} 1070 -75 0 1 0.2 0.2 {}
C {lab_pin.sym} 180 -40 0 0 {name=l1005 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 -40 0 1 {name=l1006 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -160 0 0 {name=M2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt input: 270 MHz unity gain} 490 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -160 0 1 {name=M3 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt input: 270 MHz unity gain} 810 -195 0 1 0.2 0.2 {}
C {lab_pin.sym} 440 -160 0 0 {name=l1007 sig_type=std_logic lab=SNP}
C {lab_pin.sym} 860 -160 0 1 {name=l1008 sig_type=std_logic lab=SNN}
C {sky130_fd_pr/pfet_01v8.sym} 630 -260 0 0 {name=M1 L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail: 40 uA off VBP} 660 -295 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 -260 0 0 {name=l1009 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1270 -120 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM sense: 10 uA, 4 um wide} 1300 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 -120 0 1 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM reference at VCN} 1580 -155 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2110 -120 0 1 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM sense: 10 uA, 4 um wide} 2080 -155 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1770 -120 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM reference at VCN} 1800 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 -120 0 0 {name=l1010 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 2130 -120 0 1 {name=l1011 sig_type=std_logic lab=GNN}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=M14 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CM tail: 2 VBN fingers, 20 uA} 1450 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M15 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CM tail: 2 VBN fingers, 20 uA} 1950 -35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 0 0 0 {name=l1012 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1900 0 0 0 {name=l1013 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1670 -260 0 0 {name=M16 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt CM diode: 18 uA, twice a load} 1700 -295 0 0 0.2 0.2 {}
N 220 -320 650 -320 {lab=VDDA}
N 650 -320 1080 -320 {lab=VDDA}
N 1080 -320 1290 -320 {lab=VDDA}
N 1290 -320 1690 -320 {lab=VDDA}
N 1690 -320 2090 -320 {lab=VDDA}
N 220 80 1080 80 {lab=VSSA}
N 1080 80 1440 80 {lab=VSSA}
N 1440 80 1940 80 {lab=VSSA}
C {lab_pin.sym} 220 -320 0 0 {name=l1014 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 80 0 0 {name=l1015 sig_type=std_logic lab=VSSA}
N 220 -320 220 -290 {lab=VDDA}
N 1080 -320 1080 -290 {lab=VDDA}
N 650 -320 650 -290 {lab=VDDA}
N 1690 -320 1690 -290 {lab=VDDA}
N 1290 -320 1290 -150 {lab=VDDA}
N 2090 -320 2090 -150 {lab=VDDA}
N 220 -10 220 80 {lab=VSSA}
N 1080 -10 1080 80 {lab=VSSA}
N 1440 30 1440 80 {lab=VSSA}
N 1940 30 1940 80 {lab=VSSA}
N 220 -230 220 -210 {lab=GNP}
N 220 -210 220 -190 {lab=GNP}
C {lab_pin.sym} 220 -210 0 0 {name=l1016 sig_type=std_logic lab=GNP}
N 1080 -230 1080 -210 {lab=GNN}
N 1080 -210 1080 -190 {lab=GNN}
C {lab_pin.sym} 1080 -210 0 1 {name=l1017 sig_type=std_logic lab=GNN}
N 220 -130 220 -100 {lab=FP}
N 220 -100 220 -70 {lab=FP}
C {lab_pin.sym} 220 -100 0 0 {name=l1018 sig_type=std_logic lab=FP}
N 1080 -130 1080 -100 {lab=FN}
N 1080 -100 1080 -70 {lab=FN}
C {lab_pin.sym} 1080 -100 0 1 {name=l1019 sig_type=std_logic lab=FN}
N 220 -100 480 -100 {lab=FP}
N 480 -100 480 -130 {lab=FP}
N 1080 -100 820 -100 {lab=FN}
N 820 -100 820 -130 {lab=FN}
N 480 -190 480 -210 {lab=TAIL}
N 480 -210 650 -210 {lab=TAIL}
N 820 -190 820 -210 {lab=TAIL}
N 820 -210 650 -210 {lab=TAIL}
N 650 -230 650 -210 {lab=TAIL}
C {lab_pin.sym} 650 -210 0 1 {name=l1020 sig_type=std_logic lab=TAIL}
N 220 -260 220 -290 {lab=VDDA}
N 1080 -260 1080 -290 {lab=VDDA}
N 650 -260 650 -290 {lab=VDDA}
N 1690 -260 1690 -290 {lab=VDDA}
N 220 -40 220 -10 {lab=VSSA}
N 1080 -40 1080 -10 {lab=VSSA}
N 1440 0 1440 30 {lab=VSSA}
N 1940 0 1940 30 {lab=VSSA}
N 220 -160 310 -160 {lab=VSSA}
C {lab_pin.sym} 310 -160 0 1 {name=l1021 sig_type=std_logic lab=VSSA}
N 1080 -160 990 -160 {lab=VSSA}
C {lab_pin.sym} 990 -160 0 0 {name=l1022 sig_type=std_logic lab=VSSA}
N 480 -160 650 -160 {lab=VDDA}
N 650 -160 820 -160 {lab=VDDA}
N 650 -160 650 -135 {lab=VDDA}
C {lab_pin.sym} 650 -135 0 1 {name=l1023 sig_type=std_logic lab=VDDA}
N 1290 -120 1440 -120 {lab=VSSA}
N 1440 -120 1590 -120 {lab=VSSA}
N 1440 -120 1440 -95 {lab=VSSA}
C {lab_pin.sym} 1440 -95 0 1 {name=l1024 sig_type=std_logic lab=VSSA}
N 1790 -120 1940 -120 {lab=VSSA}
N 1940 -120 2090 -120 {lab=VSSA}
N 1940 -120 1940 -95 {lab=VSSA}
C {lab_pin.sym} 1940 -95 0 1 {name=l1025 sig_type=std_logic lab=VSSA}
N 1290 -90 1290 -60 {lab=CA}
N 1290 -60 1440 -60 {lab=CA}
N 1440 -60 1590 -60 {lab=CA}
N 1590 -60 1590 -90 {lab=CA}
N 1440 -30 1440 -60 {lab=CA}
C {lab_pin.sym} 1440 -60 0 1 {name=l1026 sig_type=std_logic lab=CA}
N 1790 -90 1790 -60 {lab=CB}
N 1790 -60 1940 -60 {lab=CB}
N 1940 -60 2090 -60 {lab=CB}
N 2090 -60 2090 -90 {lab=CB}
N 1940 -30 1940 -60 {lab=CB}
C {lab_pin.sym} 1940 -60 0 1 {name=l1027 sig_type=std_logic lab=CB}
N 1590 -150 1590 -200 {lab=CMO}
N 1590 -200 1650 -200 {lab=CMO}
N 1650 -200 1690 -200 {lab=CMO}
N 1690 -200 1790 -200 {lab=CMO}
N 1790 -200 1790 -150 {lab=CMO}
N 1690 -230 1690 -200 {lab=CMO}
N 1650 -260 1650 -200 {lab=CMO}
C {lab_pin.sym} 1690 -200 0 1 {name=l1028 sig_type=std_logic lab=CMO}
N 1630 -120 1690 -120 {lab=VCN}
N 1690 -120 1750 -120 {lab=VCN}
N 1690 -120 1690 -95 {lab=VCN}
C {lab_pin.sym} 1690 -95 0 1 {name=l1029 sig_type=std_logic lab=VCN}
T {booster, mirrored about its input pair} 240 -370 0 0 0.25 0.25 {}
T {common-mode sense} 1230 -370 0 0 0.25 0.25 {}
C {lab_pin.sym} 200 870 0 0 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 930 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 870 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 930 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 870 0 0 {name=l69 sig_type=std_logic lab=FP}
C {lab_pin.sym} 480 930 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 870 0 0 {name=l71 sig_type=std_logic lab=SNP}
C {lab_pin.sym} 620 930 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 760 870 0 0 {name=l73 sig_type=std_logic lab=FN}
C {lab_pin.sym} 760 930 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 870 0 0 {name=l75 sig_type=std_logic lab=SNN}
C {lab_pin.sym} 900 930 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1040 870 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 930 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 870 0 0 {name=l79 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 1180 930 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 870 0 0 {name=l81 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1320 930 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1460 870 0 0 {name=l83 sig_type=std_logic lab=GNN}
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
