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
C {sky130_fd_pr/pfet_01v8.sym} 280 -260 0 0 {name=M4 L=0.5 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 40 uA off VBP} 315 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -160 0 0 {name=M6 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCP} 315 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load: 16 uA, long for gain} 315 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -260 0 1 {name=M5 L=0.5 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 40 uA off VBP} 960 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -160 0 1 {name=M7 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode: core density on VCP} 960 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -40 0 1 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load: 16 uA, long for gain} 960 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -120 0 0 {name=M2 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input: long, 150 MHz unity gain} 380 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -120 0 1 {name=M3 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input: long, 150 MHz unity gain} 700 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M1 L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail: 4 VBN fingers, 40 uA} 620 15 0 0 0.2 0.2 {}
N 540 -90 540 -60 {lab=TAIL}
N 540 -60 600 -60 {lab=TAIL}
N 600 -60 660 -60 {lab=TAIL}
N 660 -60 660 -90 {lab=TAIL}
N 600 -60 600 -30 {lab=TAIL}
C {lab_pin.sym} 600 -60 0 1 {name=l1001 sig_type=std_logic lab=TAIL}
N 300 -230 300 -210 {lab=FP}
N 300 -210 300 -190 {lab=FP}
N 300 -210 540 -210 {lab=FP}
N 540 -210 540 -150 {lab=FP}
C {lab_pin.sym} 300 -210 0 0 {name=l1002 sig_type=std_logic lab=FP}
N 900 -230 900 -210 {lab=FN}
N 900 -210 900 -190 {lab=FN}
N 900 -210 660 -210 {lab=FN}
N 660 -210 660 -150 {lab=FN}
C {lab_pin.sym} 900 -210 0 1 {name=l1003 sig_type=std_logic lab=FN}
N 300 -130 300 -100 {lab=GPP}
N 300 -100 300 -70 {lab=GPP}
C {lab_pin.sym} 300 -100 0 0 {name=l1004 sig_type=std_logic lab=GPP}
N 900 -130 900 -100 {lab=GPN}
N 900 -100 900 -70 {lab=GPN}
C {lab_pin.sym} 900 -100 0 1 {name=l1005 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 260 -260 0 0 {name=l1006 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 -260 0 1 {name=l1007 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 260 -160 0 0 {name=l1008 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 940 -160 0 1 {name=l1009 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 260 -40 0 0 {name=l1010 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 940 -40 0 1 {name=l1011 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 560 0 0 0 {name=l1012 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 -120 0 0 {name=l1013 sig_type=std_logic lab=SPP}
C {lab_pin.sym} 700 -120 0 1 {name=l1014 sig_type=std_logic lab=SPN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -120 0 0 {name=M10 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM sense: wide for a small offset} 1000 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -120 0 1 {name=M11 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM reference at VCP} 1110 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -120 0 0 {name=M12 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM sense: wide for a small offset} 1200 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -120 0 1 {name=M13 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CM reference at VCP} 1410 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1110 -260 0 0 {name=M14 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CM tail: 40 uA} 1020 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1310 -260 0 0 {name=M15 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {CM tail: 40 uA} 1350 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M16 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CM diode: two load fingers} 1290 15 0 0 0.2 0.2 {}
N 1100 -150 1100 -180 {lab=CA}
N 1100 -180 1130 -180 {lab=CA}
N 1130 -180 1160 -180 {lab=CA}
N 1160 -180 1160 -150 {lab=CA}
N 1130 -180 1130 -230 {lab=CA}
C {lab_pin.sym} 1130 -180 0 1 {name=l1015 sig_type=std_logic lab=CA}
N 1300 -150 1300 -180 {lab=CB}
N 1300 -180 1330 -180 {lab=CB}
N 1330 -180 1360 -180 {lab=CB}
N 1360 -180 1360 -150 {lab=CB}
N 1330 -180 1330 -230 {lab=CB}
C {lab_pin.sym} 1330 -180 0 1 {name=l1016 sig_type=std_logic lab=CB}
N 1160 -90 1160 -60 {lab=CMO}
N 1160 -60 1230 -60 {lab=CMO}
N 1230 -60 1270 -60 {lab=CMO}
N 1270 -60 1360 -60 {lab=CMO}
N 1360 -60 1360 -90 {lab=CMO}
N 1270 -60 1270 -30 {lab=CMO}
N 1230 -60 1230 0 {lab=CMO}
C {lab_pin.sym} 1270 -60 0 1 {name=l1017 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 1100 -90 0 1 {name=l1018 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1300 -90 0 1 {name=l1019 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 -120 0 0 {name=l1020 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1200 -120 0 1 {name=l1021 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1260 -120 0 0 {name=l1022 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 1400 -120 0 1 {name=l1023 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1090 -260 0 0 {name=l1024 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1290 -260 0 0 {name=l1025 sig_type=std_logic lab=VBP}
N 300 -320 900 -320 {lab=VDDA}
N 900 -320 1130 -320 {lab=VDDA}
N 1130 -320 1330 -320 {lab=VDDA}
N 300 -320 300 -290 {lab=VDDA}
N 900 -320 900 -290 {lab=VDDA}
N 1130 -320 1130 -290 {lab=VDDA}
N 1330 -320 1330 -290 {lab=VDDA}
C {lab_pin.sym} 300 -320 0 0 {name=l1026 sig_type=std_logic lab=VDDA}
N 300 80 600 80 {lab=VSSA}
N 600 80 900 80 {lab=VSSA}
N 900 80 1270 80 {lab=VSSA}
N 300 -10 300 80 {lab=VSSA}
N 900 -10 900 80 {lab=VSSA}
N 600 30 600 80 {lab=VSSA}
N 1270 30 1270 80 {lab=VSSA}
C {lab_pin.sym} 300 80 0 0 {name=l1027 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 300 -260 0 1 {name=l1028 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 -260 0 1 {name=l1029 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 -160 0 1 {name=l1030 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 -160 0 1 {name=l1031 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1100 -120 0 1 {name=l1032 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1160 -120 0 1 {name=l1033 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 -120 0 1 {name=l1034 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 -120 0 1 {name=l1035 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1130 -260 0 1 {name=l1036 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1330 -260 0 1 {name=l1037 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 -40 0 1 {name=l1038 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 -40 0 1 {name=l1039 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 -120 0 1 {name=l1040 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 660 -120 0 1 {name=l1041 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 600 0 0 1 {name=l1042 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1270 0 0 1 {name=l1043 sig_type=std_logic lab=VSSA}
T {booster, mirrored about its input pair} 240 -370 0 0 0.25 0.25 {}
T {common-mode sense} 1060 -370 0 0 0.25 0.25 {}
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
