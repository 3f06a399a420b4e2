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
C {sky130_fd_pr/pfet_01v8.sym} 280 -260 0 0 {name=M8 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load: 10 uA, long for gain} 315 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -160 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCN} 315 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=M4 L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {folding sink: 3 VBN fingers, 30 uA} 315 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -260 0 1 {name=M9 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load: 10 uA, long for gain} 960 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -160 0 1 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCN} 960 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -40 0 1 {name=M5 L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {folding sink: 3 VBN fingers, 30 uA} 960 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -160 0 0 {name=M2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt input: 270 MHz unity gain} 380 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -160 0 1 {name=M3 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt input: 270 MHz unity gain} 700 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -260 0 0 {name=M1 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail: 40 uA off VBP} 620 -275 0 0 0.2 0.2 {}
N 600 -230 600 -210 {lab=TAIL}
N 540 -210 600 -210 {lab=TAIL}
N 600 -210 660 -210 {lab=TAIL}
N 540 -210 540 -190 {lab=TAIL}
N 660 -210 660 -190 {lab=TAIL}
C {lab_pin.sym} 600 -210 0 1 {name=l1001 sig_type=std_logic lab=TAIL}
N 300 -230 300 -210 {lab=GNP}
N 300 -210 300 -190 {lab=GNP}
C {lab_pin.sym} 300 -210 0 0 {name=l1002 sig_type=std_logic lab=GNP}
N 900 -230 900 -210 {lab=GNN}
N 900 -210 900 -190 {lab=GNN}
C {lab_pin.sym} 900 -210 0 1 {name=l1003 sig_type=std_logic lab=GNN}
N 300 -130 300 -100 {lab=FP}
N 300 -100 300 -70 {lab=FP}
N 300 -100 540 -100 {lab=FP}
N 540 -100 540 -130 {lab=FP}
C {lab_pin.sym} 300 -100 0 0 {name=l1004 sig_type=std_logic lab=FP}
N 900 -130 900 -100 {lab=FN}
N 900 -100 900 -70 {lab=FN}
N 900 -100 660 -100 {lab=FN}
N 660 -100 660 -130 {lab=FN}
C {lab_pin.sym} 900 -100 0 1 {name=l1005 sig_type=std_logic lab=FN}
C {lab_pin.sym} 260 -260 0 0 {name=l1006 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 940 -260 0 1 {name=l1007 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 260 -160 0 0 {name=l1008 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 940 -160 0 1 {name=l1009 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 260 -40 0 0 {name=l1010 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 940 -40 0 1 {name=l1011 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 -260 0 0 {name=l1012 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 -160 0 0 {name=l1013 sig_type=std_logic lab=SNP}
C {lab_pin.sym} 700 -160 0 1 {name=l1014 sig_type=std_logic lab=SNN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -120 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM sense: 10 uA, 4 um wide} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -120 0 1 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM reference at VCN} 1110 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -120 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM sense: 10 uA, 4 um wide} 1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -120 0 1 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {CM reference at VCN} 1410 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1110 0 0 0 {name=M14 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CM tail: 2 VBN fingers, 20 uA} 1020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1310 0 0 0 {name=M15 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CM tail: 2 VBN fingers, 20 uA} 1350 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -260 0 0 {name=M16 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CM diode: 20 uA, twice a load} 1290 -275 0 0 0.2 0.2 {}
N 1100 -90 1100 -60 {lab=CA}
N 1100 -60 1130 -60 {lab=CA}
N 1130 -60 1160 -60 {lab=CA}
N 1160 -60 1160 -90 {lab=CA}
N 1130 -60 1130 -30 {lab=CA}
C {lab_pin.sym} 1130 -60 0 1 {name=l1015 sig_type=std_logic lab=CA}
N 1300 -90 1300 -60 {lab=CB}
N 1300 -60 1330 -60 {lab=CB}
N 1330 -60 1360 -60 {lab=CB}
N 1360 -60 1360 -90 {lab=CB}
N 1330 -60 1330 -30 {lab=CB}
C {lab_pin.sym} 1330 -60 0 1 {name=l1016 sig_type=std_logic lab=CB}
N 1160 -150 1160 -200 {lab=CMO}
N 1160 -200 1230 -200 {lab=CMO}
N 1230 -200 1270 -200 {lab=CMO}
N 1270 -200 1360 -200 {lab=CMO}
N 1360 -200 1360 -150 {lab=CMO}
N 1270 -230 1270 -200 {lab=CMO}
N 1230 -260 1230 -200 {lab=CMO}
C {lab_pin.sym} 1270 -200 0 1 {name=l1017 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 1100 -150 0 1 {name=l1018 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 -150 0 1 {name=l1019 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 -120 0 0 {name=l1020 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 1200 -120 0 1 {name=l1021 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1260 -120 0 0 {name=l1022 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 1400 -120 0 1 {name=l1023 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1090 0 0 0 {name=l1024 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1290 0 0 0 {name=l1025 sig_type=std_logic lab=VBN}
N 300 -320 600 -320 {lab=VDDA}
N 600 -320 900 -320 {lab=VDDA}
N 900 -320 1270 -320 {lab=VDDA}
N 300 -320 300 -290 {lab=VDDA}
N 600 -320 600 -290 {lab=VDDA}
N 900 -320 900 -290 {lab=VDDA}
N 1270 -320 1270 -290 {lab=VDDA}
C {lab_pin.sym} 300 -320 0 0 {name=l1026 sig_type=std_logic lab=VDDA}
N 300 80 900 80 {lab=VSSA}
N 900 80 1130 80 {lab=VSSA}
N 1130 80 1330 80 {lab=VSSA}
N 300 -10 300 80 {lab=VSSA}
N 900 -10 900 80 {lab=VSSA}
N 1130 30 1130 80 {lab=VSSA}
N 1330 30 1330 80 {lab=VSSA}
C {lab_pin.sym} 300 80 0 0 {name=l1027 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 300 -260 0 1 {name=l1028 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 -260 0 1 {name=l1029 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 -260 0 1 {name=l1030 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 -160 0 1 {name=l1031 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 660 -160 0 1 {name=l1032 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1270 -260 0 1 {name=l1033 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 -160 0 1 {name=l1034 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 -160 0 1 {name=l1035 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 300 -40 0 1 {name=l1036 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 -40 0 1 {name=l1037 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1100 -120 0 1 {name=l1038 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1160 -120 0 1 {name=l1039 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1300 -120 0 1 {name=l1040 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1360 -120 0 1 {name=l1041 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1130 0 0 1 {name=l1042 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1330 0 0 1 {name=l1043 sig_type=std_logic lab=VSSA}
T {booster, mirrored about its input pair} 240 -370 0 0 0.25 0.25 {}
T {common-mode sense} 1060 -370 0 0 0.25 0.25 {}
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
