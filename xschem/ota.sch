v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota.sch -- folded-cascode core, NMOS inputs
============================================================} -420 -470 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -10 0 0 {name=p4 lab=INN}
C {opin.sym} -250 20 0 0 {name=p5 lab=OUTP}
C {opin.sym} -250 50 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 80 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 110 0 0 {name=p8 lab=VBT}
C {ipin.sym} -400 140 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 170 0 0 {name=p10 lab=VBP}
C {opin.sym} -250 200 0 0 {name=p11 lab=SNP}
C {opin.sym} -250 230 0 0 {name=p12 lab=SNN}
C {ipin.sym} -400 260 0 0 {name=p13 lab=GNP}
C {ipin.sym} -400 290 0 0 {name=p14 lab=GNN}
C {opin.sym} -250 320 0 0 {name=p15 lab=SPP}
C {opin.sym} -250 350 0 0 {name=p16 lab=SPN}
C {ipin.sym} -400 380 0 0 {name=p17 lab=GPP}
C {ipin.sym} -400 410 0 0 {name=p18 lab=GPN}
C {capa.sym} 200 900 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {capa.sym} 340 900 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {capa.sym} 480 900 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {capa.sym} 620 900 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {capa.sym} 760 900 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {capa.sym} 900 900 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1040 900 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1180 900 0 0 {name=CW8 m=1 value=10f lvs_ignore=open}
C {capa.sym} 1320 900 0 0 {name=CW9 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1460 900 0 0 {name=CW10 m=1 value=10f lvs_ignore=open}
C {capa.sym} 200 1060 0 0 {name=CW11 m=1 value=5f lvs_ignore=open}
C {capa.sym} 340 1060 0 0 {name=CW12 m=1 value=5f lvs_ignore=open}
C {capa.sym} 480 1060 0 0 {name=CW13 m=1 value=5f lvs_ignore=open}
C {capa.sym} 620 1060 0 0 {name=CW14 m=1 value=5f lvs_ignore=open}
C {capa.sym} 760 1060 0 0 {name=CW15 m=1 value=5f lvs_ignore=open}
C {capa.sym} 900 1060 0 0 {name=CW16 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1040 1060 0 0 {name=CW17 m=1 value=5f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} 280 -260 0 0 {name=M5 L=0.5 W=240 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 400 uA, 1.35x tail} 315 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -160 0 0 {name=M6 L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode: 0.15 V vdsat at 1.1 V out} 315 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -40 0 0 {name=M8 L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt cascode: gate below 1.2 V} 315 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=M10 L=1 W=14 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed sink: 14 replica fingers} 120 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 80 0 1 {name=M12 L=1 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMC sink: 12 replica fingers} 330 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -260 0 1 {name=M4 L=0.5 W=240 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 400 uA, 1.35x tail} 960 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -160 0 1 {name=M7 L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode: 0.15 V vdsat at 1.1 V out} 960 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -40 0 1 {name=M9 L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt cascode: gate below 1.2 V} 960 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 80 0 1 {name=M11 L=1 W=14 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed sink: 14 replica fingers} 960 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 80 0 0 {name=M13 L=1 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMC sink: 12 replica fingers} 700 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -120 0 0 {name=M2 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input: 145 uA at gm/Id 18} 420 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -120 0 1 {name=M1 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input: 145 uA at gm/Id 18} 650 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M3 L=0.5 W=116 nf=58 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail: 290 uA, replica fingers} 620 15 0 0 0.2 0.2 {}
N 300 -320 600 -320 {lab=VDDA}
N 600 -320 900 -320 {lab=VDDA}
C {lab_pin.sym} 600 -320 0 1 {name=l1001 sig_type=std_logic lab=VDDA}
N 300 -320 300 -290 {lab=VDDA}
N 900 -320 900 -290 {lab=VDDA}
N 300 160 400 160 {lab=VSSA}
N 400 160 600 160 {lab=VSSA}
N 600 160 800 160 {lab=VSSA}
N 800 160 900 160 {lab=VSSA}
C {lab_pin.sym} 600 160 0 1 {name=l1002 sig_type=std_logic lab=VSSA}
N 300 110 300 160 {lab=VSSA}
N 400 110 400 160 {lab=VSSA}
N 800 110 800 160 {lab=VSSA}
N 900 110 900 160 {lab=VSSA}
N 600 30 600 160 {lab=VSSA}
N 300 -230 300 -210 {lab=SPP}
N 300 -210 300 -190 {lab=SPP}
N 300 -210 560 -210 {lab=SPP}
N 560 -210 560 -150 {lab=SPP}
C {lab_pin.sym} 300 -210 0 0 {name=l1003 sig_type=std_logic lab=SPP}
N 900 -230 900 -210 {lab=SPN}
N 900 -210 900 -190 {lab=SPN}
N 900 -210 640 -210 {lab=SPN}
N 640 -210 640 -150 {lab=SPN}
C {lab_pin.sym} 900 -210 0 1 {name=l1004 sig_type=std_logic lab=SPN}
N 300 -130 300 -100 {lab=OUTP}
N 300 -100 300 -70 {lab=OUTP}
C {lab_pin.sym} 300 -100 0 0 {name=l1005 sig_type=std_logic lab=OUTP}
N 900 -130 900 -100 {lab=OUTN}
N 900 -100 900 -70 {lab=OUTN}
C {lab_pin.sym} 900 -100 0 1 {name=l1006 sig_type=std_logic lab=OUTN}
N 300 -10 300 30 {lab=SNP}
N 300 30 300 50 {lab=SNP}
N 300 30 400 30 {lab=SNP}
N 400 30 400 50 {lab=SNP}
C {lab_pin.sym} 300 30 0 0 {name=l1007 sig_type=std_logic lab=SNP}
N 900 -10 900 30 {lab=SNN}
N 900 30 900 50 {lab=SNN}
N 900 30 800 30 {lab=SNN}
N 800 30 800 50 {lab=SNN}
C {lab_pin.sym} 900 30 0 1 {name=l1008 sig_type=std_logic lab=SNN}
N 560 -90 560 -60 {lab=TAIL}
N 640 -90 640 -60 {lab=TAIL}
N 560 -60 600 -60 {lab=TAIL}
N 600 -60 640 -60 {lab=TAIL}
N 600 -60 600 -30 {lab=TAIL}
C {lab_pin.sym} 600 -60 0 1 {name=l1009 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 -260 0 0 {name=l1010 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 -260 0 1 {name=l1011 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 260 -160 0 0 {name=l1012 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 940 -160 0 1 {name=l1013 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 260 -40 0 0 {name=l1014 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 940 -40 0 1 {name=l1015 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 260 80 0 0 {name=l1016 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 940 80 0 1 {name=l1017 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 80 0 1 {name=l1018 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 760 80 0 0 {name=l1019 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 520 -120 0 0 {name=l1020 sig_type=std_logic lab=INN}
C {lab_pin.sym} 680 -120 0 1 {name=l1021 sig_type=std_logic lab=INP}
C {lab_pin.sym} 560 0 0 0 {name=l1022 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 300 -260 0 1 {name=l1023 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 -260 0 1 {name=l1024 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 -160 0 1 {name=l1025 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 -160 0 1 {name=l1026 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 300 -40 0 1 {name=l1027 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 -40 0 1 {name=l1028 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 300 80 0 1 {name=l1029 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 80 0 1 {name=l1030 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 400 80 0 1 {name=l1031 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 800 80 0 1 {name=l1032 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 -120 0 1 {name=l1033 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 560 -120 0 1 {name=l1034 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 600 0 0 1 {name=l1035 sig_type=std_logic lab=VSSA}
T {folding-source load, mirrored about the input pair} 240 -370 0 0 0.25 0.25 {}
C {lab_pin.sym} 200 870 0 0 {name=l53 sig_type=std_logic lab=SPN}
C {lab_pin.sym} 200 930 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 870 0 0 {name=l55 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 930 0 0 {name=l56 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 870 0 0 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 930 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 870 0 0 {name=l59 sig_type=std_logic lab=SPP}
C {lab_pin.sym} 620 930 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 760 870 0 0 {name=l61 sig_type=std_logic lab=INN}
C {lab_pin.sym} 760 930 0 0 {name=l62 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 870 0 0 {name=l63 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 900 930 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1040 870 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 930 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 870 0 0 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 930 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 870 0 0 {name=l69 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1320 930 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1460 870 0 0 {name=l71 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1460 930 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 200 1030 0 0 {name=l73 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 200 1090 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 1030 0 0 {name=l75 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 340 1090 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 1030 0 0 {name=l77 sig_type=std_logic lab=SNP}
C {lab_pin.sym} 480 1090 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1030 0 0 {name=l79 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 620 1090 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 760 1030 0 0 {name=l81 sig_type=std_logic lab=SNN}
C {lab_pin.sym} 760 1090 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 900 1030 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 1090 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1040 1030 0 0 {name=l85 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1040 1090 0 0 {name=l86 sig_type=std_logic lab=VSSA}
T {wire loads} 200 830 0 0 0.3 0.3 {}
