v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch -- cascode bias generator
============================================================} -20 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -250 -10 0 0 {name=p4 lab=VBT}
C {opin.sym} -250 20 0 0 {name=p5 lab=VBN}
C {opin.sym} -250 50 0 0 {name=p6 lab=VBP}
C {opin.sym} -250 80 0 0 {name=p7 lab=VCN}
C {opin.sym} -250 110 0 0 {name=p8 lab=VCP}
C {opin.sym} -250 140 0 0 {name=p9 lab=VBCM}
C {opin.sym} -250 170 0 0 {name=p10 lab=VCMI}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {reference: IBIAS 20 uA} 245 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSSA}
T {VCP branch: 10 uA} 505 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=XCP}
C {lab_pin.sym} 740 -30 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {triode: folding-source drop 0.25 V} 765 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M4 L=0.5 W=10.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 sig_type=std_logic lab=XCP}
C {lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {PMOS cascode replica} 1025 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M5 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 30 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=VSSA}
T {VBP branch: 20 uA} 1285 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M6 L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 220 170 0 0 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 200 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {folding-source replica} 245 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M7 L=0.5 W=20.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 170 0 0 {name=l26 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 440 200 0 0 {name=l27 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 200 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {cascode: replica at SP level} 505 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M8 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l29 sig_type=std_logic lab=YCN}
C {lab_pin.sym} 740 170 0 0 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 200 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 200 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {VCN branch: 10 uA} 765 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=M9 L=0.5 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l33 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1000 170 0 0 {name=l34 sig_type=std_logic lab=YCN}
C {lab_pin.sym} 960 200 0 0 {name=l35 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1000 200 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {mirror cascode} 1025 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l37 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1260 230 0 0 {name=l38 sig_type=std_logic lab=XCN}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1260 200 0 0 {name=l40 sig_type=std_logic lab=VSSA}
T {NMOS cascode replica} 1285 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M11 L=3 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l41 sig_type=std_logic lab=XCN}
C {lab_pin.sym} 220 430 0 0 {name=l42 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 180 400 0 0 {name=l43 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 400 0 0 {name=l44 sig_type=std_logic lab=VSSA}
T {triode: sink drop 0.37 V at tt} 245 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=M12 L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 430 0 0 {name=l45 sig_type=std_logic lab=YCM}
C {lab_pin.sym} 480 370 0 0 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 400 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 400 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {VCMI branch: 20 uA} 505 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=M13 L=0.5 W=20.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l49 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 740 370 0 0 {name=l50 sig_type=std_logic lab=YCM}
C {lab_pin.sym} 700 400 0 0 {name=l51 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 740 400 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {mirror cascode} 765 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 400 0 0 {name=M14 L=0.3 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l53 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1000 430 0 0 {name=l54 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 960 400 0 0 {name=l55 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1000 400 0 0 {name=l56 sig_type=std_logic lab=VSSA}
T {input-pair replica} 1025 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M15 L=2 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l57 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 1260 430 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 400 0 0 {name=l59 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1260 400 0 0 {name=l60 sig_type=std_logic lab=VSSA}
T {triode: tail drop 0.33 V} 1285 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M16 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l61 sig_type=std_logic lab=YBN}
C {lab_pin.sym} 220 570 0 0 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 600 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 600 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {VBN branch: 10 uA} 245 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=M17 L=0.5 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 570 0 0 {name=l66 sig_type=std_logic lab=YBN}
C {lab_pin.sym} 440 600 0 0 {name=l67 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 600 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {mirror cascode} 505 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 630 0 0 {name=l70 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 700 600 0 0 {name=l71 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 740 600 0 0 {name=l72 sig_type=std_logic lab=VSSA}
T {cascode: replica at SN level} 765 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M19 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l73 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1000 630 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 600 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 600 0 0 {name=l76 sig_type=std_logic lab=VSSA}
T {sink replica: one sink finger} 1025 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M20 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l77 sig_type=std_logic lab=YBT}
C {lab_pin.sym} 1260 570 0 0 {name=l78 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 600 0 0 {name=l79 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 600 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {VBT branch: 10 uA} 1285 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=M21 L=0.5 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l81 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 220 770 0 0 {name=l82 sig_type=std_logic lab=YBT}
C {lab_pin.sym} 180 800 0 0 {name=l83 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 220 800 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {mirror cascode} 245 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 800 0 0 {name=M22 L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l85 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 480 830 0 0 {name=l86 sig_type=std_logic lab=XBT}
C {lab_pin.sym} 440 800 0 0 {name=l87 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 480 800 0 0 {name=l88 sig_type=std_logic lab=VSSA}
T {input replica: tail at its level} 505 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M23 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l89 sig_type=std_logic lab=XBT}
C {lab_pin.sym} 740 830 0 0 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 800 0 0 {name=l91 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 740 800 0 0 {name=l92 sig_type=std_logic lab=VSSA}
T {tail replica} 765 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=M24 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 830 0 0 {name=l93 sig_type=std_logic lab=YBC}
C {lab_pin.sym} 1000 770 0 0 {name=l94 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 960 800 0 0 {name=l95 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 800 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {VBCM branch: 10 uA} 1025 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 800 0 0 {name=M25 L=0.5 W=10.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 830 0 0 {name=l97 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1260 770 0 0 {name=l98 sig_type=std_logic lab=YBC}
C {lab_pin.sym} 1220 800 0 0 {name=l99 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1260 800 0 0 {name=l100 sig_type=std_logic lab=VDDA}
T {mirror cascode} 1285 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=M26 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l101 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 220 1030 0 0 {name=l102 sig_type=std_logic lab=XBC}
C {lab_pin.sym} 180 1000 0 0 {name=l103 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 1000 0 0 {name=l104 sig_type=std_logic lab=VSSA}
T {cascode: replica at SN level} 245 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=M27 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l105 sig_type=std_logic lab=XBC}
C {lab_pin.sym} 480 1030 0 0 {name=l106 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 1000 0 0 {name=l107 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 480 1000 0 0 {name=l108 sig_type=std_logic lab=VSSA}
T {CMC sink replica: one finger} 505 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1000 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l109 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 720 1030 0 0 {name=l110 sig_type=std_logic lab=VSSA}
T {VCMI reservoir: 2 pF} 765 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1000 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l111 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 980 1030 0 0 {name=l112 sig_type=std_logic lab=VSSA}
T {VBCM reservoir: 1 pF} 1025 1035 0 0 0.2 0.2 {}
C {capa.sym} 200 1300 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 200 1270 0 0 {name=l113 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 200 1330 0 0 {name=l114 sig_type=std_logic lab=VSSA}
C {capa.sym} 340 1300 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 340 1270 0 0 {name=l115 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 340 1330 0 0 {name=l116 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 1300 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 480 1270 0 0 {name=l117 sig_type=std_logic lab=XCP}
C {lab_pin.sym} 480 1330 0 0 {name=l118 sig_type=std_logic lab=VSSA}
C {capa.sym} 620 1300 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 620 1270 0 0 {name=l119 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 1330 0 0 {name=l120 sig_type=std_logic lab=VSSA}
C {capa.sym} 760 1300 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 760 1270 0 0 {name=l121 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 760 1330 0 0 {name=l122 sig_type=std_logic lab=VSSA}
C {capa.sym} 900 1300 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 1270 0 0 {name=l123 sig_type=std_logic lab=YCN}
C {lab_pin.sym} 900 1330 0 0 {name=l124 sig_type=std_logic lab=VSSA}
C {capa.sym} 1040 1300 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1040 1270 0 0 {name=l125 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1040 1330 0 0 {name=l126 sig_type=std_logic lab=VSSA}
C {capa.sym} 1180 1300 0 0 {name=CW8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1180 1270 0 0 {name=l127 sig_type=std_logic lab=XCN}
C {lab_pin.sym} 1180 1330 0 0 {name=l128 sig_type=std_logic lab=VSSA}
C {capa.sym} 1320 1300 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1320 1270 0 0 {name=l129 sig_type=std_logic lab=YCM}
C {lab_pin.sym} 1320 1330 0 0 {name=l130 sig_type=std_logic lab=VSSA}
C {capa.sym} 1460 1300 0 0 {name=CW10 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1460 1270 0 0 {name=l131 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1460 1330 0 0 {name=l132 sig_type=std_logic lab=VSSA}
C {capa.sym} 200 1460 0 0 {name=CW11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1430 0 0 {name=l133 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 200 1490 0 0 {name=l134 sig_type=std_logic lab=VSSA}
C {capa.sym} 340 1460 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 340 1430 0 0 {name=l135 sig_type=std_logic lab=YBN}
C {lab_pin.sym} 340 1490 0 0 {name=l136 sig_type=std_logic lab=VSSA}
C {capa.sym} 480 1460 0 0 {name=CW13 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 480 1430 0 0 {name=l137 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 1490 0 0 {name=l138 sig_type=std_logic lab=VSSA}
C {capa.sym} 620 1460 0 0 {name=CW14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 1430 0 0 {name=l139 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 620 1490 0 0 {name=l140 sig_type=std_logic lab=VSSA}
C {capa.sym} 760 1460 0 0 {name=CW15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 760 1430 0 0 {name=l141 sig_type=std_logic lab=YBT}
C {lab_pin.sym} 760 1490 0 0 {name=l142 sig_type=std_logic lab=VSSA}
C {capa.sym} 900 1460 0 0 {name=CW16 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 1430 0 0 {name=l143 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 900 1490 0 0 {name=l144 sig_type=std_logic lab=VSSA}
C {capa.sym} 1040 1460 0 0 {name=CW17 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 1430 0 0 {name=l145 sig_type=std_logic lab=XBT}
C {lab_pin.sym} 1040 1490 0 0 {name=l146 sig_type=std_logic lab=VSSA}
C {capa.sym} 1180 1460 0 0 {name=CW18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1180 1430 0 0 {name=l147 sig_type=std_logic lab=YBC}
C {lab_pin.sym} 1180 1490 0 0 {name=l148 sig_type=std_logic lab=VSSA}
C {capa.sym} 1320 1460 0 0 {name=CW19 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1320 1430 0 0 {name=l149 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1320 1490 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {capa.sym} 1460 1460 0 0 {name=CW20 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1460 1430 0 0 {name=l151 sig_type=std_logic lab=XBC}
C {lab_pin.sym} 1460 1490 0 0 {name=l152 sig_type=std_logic lab=VSSA}
T {wire loads} 200 1230 0 0 0.3 0.3 {}
