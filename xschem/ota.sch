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
C {sky130_fd_pr/pfet_01v8.sym} 240 -260 0 0 {name=M5 L=0.5 W=480 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 400 uA, 1.35x tail, vdsat 0.14 V} 270 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -160 0 0 {name=M6 L=0.5 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode: vdsat 0.14 V, boostn load} 270 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -40 0 0 {name=M8 L=0.5 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt cascode: vdsat 0.14 V, gate near 1 V} 270 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=M10 L=1 W=42 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed sink: 14 fingers} 270 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 80 0 0 {name=M12 L=1 W=36 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMC sink: 12 fingers} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -260 0 1 {name=M4 L=0.5 W=480 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {folding source: 400 uA, 1.35x tail, vdsat 0.14 V} 1010 -295 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -160 0 1 {name=M7 L=0.5 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode: vdsat 0.14 V, boostn load} 1010 -195 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -40 0 1 {name=M9 L=0.5 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt cascode: vdsat 0.14 V, gate near 1 V} 1010 -75 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 80 0 1 {name=M11 L=1 W=42 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed sink: 14 fingers} 1010 45 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 830 80 0 1 {name=M13 L=1 W=36 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMC sink: 12 fingers} 800 45 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 470 -120 0 0 {name=M2 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input: 145 uA at gm/Id 18} 500 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 810 -120 0 1 {name=M1 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input: 145 uA at gm/Id 18} 780 -155 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M3 L=0.5 W=116 nf=29 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail: 295 uA, replica fingers} 650 -35 0 0 0.2 0.2 {}
N 260 -320 640 -320 {lab=VDDA}
N 640 -320 1020 -320 {lab=VDDA}
C {lab_pin.sym} 640 -320 0 1 {name=l1001 sig_type=std_logic lab=VDDA}
N 260 -320 260 -290 {lab=VDDA}
N 1020 -320 1020 -290 {lab=VDDA}
N 260 160 470 160 {lab=VSSA}
N 470 160 640 160 {lab=VSSA}
N 640 160 810 160 {lab=VSSA}
N 810 160 1020 160 {lab=VSSA}
C {lab_pin.sym} 640 160 0 1 {name=l1002 sig_type=std_logic lab=VSSA}
N 260 110 260 160 {lab=VSSA}
N 470 110 470 160 {lab=VSSA}
N 810 110 810 160 {lab=VSSA}
N 1020 110 1020 160 {lab=VSSA}
N 640 30 640 160 {lab=VSSA}
N 260 -230 260 -210 {lab=SPP}
N 260 -210 260 -190 {lab=SPP}
N 260 -210 490 -210 {lab=SPP}
N 490 -210 490 -150 {lab=SPP}
C {lab_pin.sym} 260 -210 0 0 {name=l1003 sig_type=std_logic lab=SPP}
N 1020 -230 1020 -210 {lab=SPN}
N 1020 -210 1020 -190 {lab=SPN}
N 1020 -210 790 -210 {lab=SPN}
N 790 -210 790 -150 {lab=SPN}
C {lab_pin.sym} 1020 -210 0 1 {name=l1004 sig_type=std_logic lab=SPN}
N 260 -130 260 -100 {lab=OUTP}
N 260 -100 260 -70 {lab=OUTP}
C {lab_pin.sym} 260 -100 0 0 {name=l1005 sig_type=std_logic lab=OUTP}
N 1020 -130 1020 -100 {lab=OUTN}
N 1020 -100 1020 -70 {lab=OUTN}
C {lab_pin.sym} 1020 -100 0 1 {name=l1006 sig_type=std_logic lab=OUTN}
N 260 -10 260 30 {lab=SNP}
N 260 30 260 50 {lab=SNP}
N 260 30 470 30 {lab=SNP}
N 470 30 470 50 {lab=SNP}
C {lab_pin.sym} 260 30 0 0 {name=l1007 sig_type=std_logic lab=SNP}
N 1020 -10 1020 30 {lab=SNN}
N 1020 30 1020 50 {lab=SNN}
N 1020 30 810 30 {lab=SNN}
N 810 30 810 50 {lab=SNN}
C {lab_pin.sym} 1020 30 0 1 {name=l1008 sig_type=std_logic lab=SNN}
N 490 -90 490 -60 {lab=TAIL}
N 490 -60 640 -60 {lab=TAIL}
N 790 -90 790 -60 {lab=TAIL}
N 790 -60 640 -60 {lab=TAIL}
N 640 -60 640 -30 {lab=TAIL}
C {lab_pin.sym} 640 -60 0 1 {name=l1009 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -260 0 0 {name=l1010 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 -260 0 1 {name=l1011 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -160 0 0 {name=l1012 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1060 -160 0 1 {name=l1013 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 220 -40 0 0 {name=l1014 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 1060 -40 0 1 {name=l1015 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 220 80 0 0 {name=l1016 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 80 0 1 {name=l1017 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 430 80 0 0 {name=l1018 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 850 80 0 1 {name=l1019 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 450 -120 0 0 {name=l1020 sig_type=std_logic lab=INN}
C {lab_pin.sym} 830 -120 0 1 {name=l1021 sig_type=std_logic lab=INP}
C {lab_pin.sym} 600 0 0 0 {name=l1022 sig_type=std_logic lab=VBT}
N 260 -260 260 -290 {lab=VDDA}
N 1020 -260 1020 -290 {lab=VDDA}
N 260 80 260 110 {lab=VSSA}
N 470 80 470 110 {lab=VSSA}
N 810 80 810 110 {lab=VSSA}
N 1020 80 1020 110 {lab=VSSA}
N 640 0 640 30 {lab=VSSA}
N 260 -160 350 -160 {lab=VDDA}
C {lab_pin.sym} 350 -160 0 1 {name=l1023 sig_type=std_logic lab=VDDA}
N 1020 -160 930 -160 {lab=VDDA}
C {lab_pin.sym} 930 -160 0 0 {name=l1024 sig_type=std_logic lab=VDDA}
N 260 -40 350 -40 {lab=VSSA}
C {lab_pin.sym} 350 -40 0 1 {name=l1025 sig_type=std_logic lab=VSSA}
N 1020 -40 930 -40 {lab=VSSA}
C {lab_pin.sym} 930 -40 0 0 {name=l1026 sig_type=std_logic lab=VSSA}
N 490 -120 640 -120 {lab=VSSA}
N 640 -120 790 -120 {lab=VSSA}
N 640 -120 640 -95 {lab=VSSA}
C {lab_pin.sym} 640 -95 0 1 {name=l1027 sig_type=std_logic lab=VSSA}
T {folding-source load, mirrored about the input pair} 280 -370 0 0 0.25 0.25 {}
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
