v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch -- cascode bias generator
============================================================} -420 -680 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 1 {name=M1 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l1 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=M2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 140 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -360 0 0 {name=M3 L=1 W=14.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -360 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -220 0 0 {name=M4 L=0.5 W=15.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -220 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=M5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 140 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 660 140 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 640 -360 0 0 {name=M6 L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -360 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 -360 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -220 0 0 {name=M7 L=0.5 W=30.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -220 0 0 {name=l9 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 660 -220 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=M8 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -360 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 -360 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -220 0 0 {name=M9 L=0.5 W=15.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -220 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 980 -220 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 0 0 0 {name=R1
L=21
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 0 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=M11 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -360 0 0 {name=M12 L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -360 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 -360 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -220 0 0 {name=M13 L=0.5 W=30.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -220 0 0 {name=l19 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1300 -220 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=M14 L=0.3 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 0 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1280 140 0 0 {name=M15 L=2 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 140 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -360 0 0 {name=M16 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -360 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 -360 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -220 0 0 {name=M17 L=0.5 W=15.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -220 0 0 {name=l25 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1720 -220 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M18 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l27 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1720 0 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=M19 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 140 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 140 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -360 0 0 {name=M20 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -360 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2040 -360 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -220 0 0 {name=M21 L=0.5 W=15.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -220 0 0 {name=l33 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2040 -220 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 0 0 0 {name=M22 L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 0 0 0 {name=l35 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2040 0 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2020 140 0 0 {name=M23 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 140 0 0 {name=l37 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2040 140 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -360 0 0 {name=M24 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -360 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2360 -360 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -220 0 0 {name=M25 L=0.5 W=15.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -220 0 0 {name=l41 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2360 -220 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 0 0 0 {name=M26 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 0 0 0 {name=l43 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2360 0 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 140 0 0 {name=M27 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 140 0 0 {name=l45 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 2360 140 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -290 0 0 {name=R2
L=21.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -290 0 0 {name=l102 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 140 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 140 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {capa.sym} 0 480 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 450 0 0 {name=l47 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 510 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {capa.sym} 140 480 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 140 450 0 0 {name=l49 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 140 510 0 0 {name=l50 sig_type=std_logic lab=VSSA}
C {capa.sym} 280 480 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 450 0 0 {name=l51 sig_type=std_logic lab=XCP}
C {lab_pin.sym} 280 510 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {capa.sym} 420 480 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 420 450 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 510 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {capa.sym} 560 480 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 450 0 0 {name=l55 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 560 510 0 0 {name=l56 sig_type=std_logic lab=VSSA}
C {capa.sym} 700 480 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 450 0 0 {name=l57 sig_type=std_logic lab=YCN}
C {lab_pin.sym} 700 510 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {capa.sym} 840 480 0 0 {name=CW7 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 840 450 0 0 {name=l59 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 840 510 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {capa.sym} 980 480 0 0 {name=CW8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 450 0 0 {name=l61 sig_type=std_logic lab=XCN}
C {lab_pin.sym} 980 510 0 0 {name=l62 sig_type=std_logic lab=VSSA}
C {capa.sym} 1120 480 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1120 450 0 0 {name=l63 sig_type=std_logic lab=YCM}
C {lab_pin.sym} 1120 510 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {capa.sym} 1260 480 0 0 {name=CW10 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1260 450 0 0 {name=l65 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1260 510 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {capa.sym} 0 640 0 0 {name=CW11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 610 0 0 {name=l67 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 0 670 0 0 {name=l68 sig_type=std_logic lab=VSSA}
C {capa.sym} 140 640 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 140 610 0 0 {name=l69 sig_type=std_logic lab=YBN}
C {lab_pin.sym} 140 670 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {capa.sym} 280 640 0 0 {name=CW13 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 610 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 670 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {capa.sym} 420 640 0 0 {name=CW14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 610 0 0 {name=l73 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 420 670 0 0 {name=l74 sig_type=std_logic lab=VSSA}
C {capa.sym} 560 640 0 0 {name=CW15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 610 0 0 {name=l75 sig_type=std_logic lab=YBT}
C {lab_pin.sym} 560 670 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {capa.sym} 700 640 0 0 {name=CW16 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 700 610 0 0 {name=l77 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 700 670 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {capa.sym} 840 640 0 0 {name=CW17 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 840 610 0 0 {name=l79 sig_type=std_logic lab=XBT}
C {lab_pin.sym} 840 670 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {capa.sym} 980 640 0 0 {name=CW18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 610 0 0 {name=l81 sig_type=std_logic lab=YBC}
C {lab_pin.sym} 980 670 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {capa.sym} 1120 640 0 0 {name=CW19 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1120 610 0 0 {name=l83 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 1120 670 0 0 {name=l84 sig_type=std_logic lab=VSSA}
C {capa.sym} 1260 640 0 0 {name=CW20 m=1 value=2f lvs_ignore=open}
C {capa.sym} 1400 640 0 0 {name=CW21 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 610 0 0 {name=l103 sig_type=std_logic lab=XCQ}
C {lab_pin.sym} 1400 670 0 0 {name=l104 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1260 610 0 0 {name=l85 sig_type=std_logic lab=XBC}
C {lab_pin.sym} 1260 670 0 0 {name=l86 sig_type=std_logic lab=VSSA}
N -20 170 -20 240 {lab=VSSA}
N -20 110 -20 80 {lab=IBIAS}
N -20 80 -20 -110 {lab=IBIAS}
N -20 80 20 80 {lab=IBIAS}
N 20 80 20 140 {lab=IBIAS}
N 340 -460 340 -390 {lab=VDDA}
N 340 -330 340 -320 {lab=XCQ}
N 340 -260 340 -250 {lab=XCP}
N 340 -190 340 -170 {lab=VCP}
N 340 -170 340 -110 {lab=VCP}
N 340 -110 340 110 {lab=VCP}
N 340 170 340 240 {lab=VSSA}
N 300 -220 300 -170 {lab=VCP}
N 300 -170 340 -170 {lab=VCP}
N 300 -360 300 -220 {lab=VCP}
N 20 140 300 140 {lab=IBIAS}
N 660 -460 660 -390 {lab=VDDA}
N 660 -330 660 -250 {lab=XBP}
N 660 -190 660 -110 {lab=VBP}
N 660 -110 660 110 {lab=VBP}
N 660 170 660 240 {lab=VSSA}
N 980 -460 980 -390 {lab=VDDA}
N 980 -330 980 -250 {lab=YCN}
N 980 -190 980 -110 {lab=VCN}
N 980 -110 980 -60 {lab=VCN}
N 980 -60 980 -30 {lab=VCN}
N 980 30 980 80 {lab=XCN}
N 980 80 980 110 {lab=XCN}
N 980 170 980 240 {lab=VSSA}
N 940 140 940 80 {lab=XCN}
N 940 80 980 80 {lab=XCN}
N 1300 -460 1300 -390 {lab=VDDA}
N 1300 -330 1300 -250 {lab=YCM}
N 1300 -190 1300 -110 {lab=VCMI}
N 1300 -110 1300 -60 {lab=VCMI}
N 1300 -60 1300 -30 {lab=VCMI}
N 1300 30 1300 110 {lab=XCM}
N 1300 170 1300 240 {lab=VSSA}
N 1260 0 1260 -60 {lab=VCMI}
N 1260 -60 1300 -60 {lab=VCMI}
N 1260 140 1260 0 {lab=VCMI}
N 1440 110 1440 -110 {lab=VCMI}
N 1440 -110 1300 -110 {lab=VCMI}
N 1440 170 1440 240 {lab=VSSA}
N 1720 -460 1720 -390 {lab=VDDA}
N 1720 -330 1720 -250 {lab=YBN}
N 1720 -190 1720 -110 {lab=VBN}
N 1720 -110 1720 -30 {lab=VBN}
N 1720 30 1720 110 {lab=XBN}
N 1720 170 1720 240 {lab=VSSA}
N 2040 -460 2040 -390 {lab=VDDA}
N 2040 -330 2040 -250 {lab=YBT}
N 2040 -190 2040 -110 {lab=VBT}
N 2040 -110 2040 -30 {lab=VBT}
N 2040 30 2040 110 {lab=XBT}
N 2040 170 2040 240 {lab=VSSA}
N 2360 -460 2360 -390 {lab=VDDA}
N 2360 -330 2360 -250 {lab=YBC}
N 2360 -190 2360 -110 {lab=VBCM}
N 2360 -110 2360 -30 {lab=VBCM}
N 2360 30 2360 110 {lab=XBC}
N 2360 170 2360 240 {lab=VSSA}
N 2500 110 2500 -110 {lab=VBCM}
N 2500 -110 2360 -110 {lab=VBCM}
N 2500 170 2500 240 {lab=VSSA}
N 340 -460 660 -460 {lab=VDDA}
N 660 -460 980 -460 {lab=VDDA}
N 980 -460 1300 -460 {lab=VDDA}
N 1300 -460 1720 -460 {lab=VDDA}
N 1720 -460 2040 -460 {lab=VDDA}
N 2040 -460 2360 -460 {lab=VDDA}
N -20 240 340 240 {lab=VSSA}
N 340 240 660 240 {lab=VSSA}
N 660 240 980 240 {lab=VSSA}
N 980 240 1300 240 {lab=VSSA}
N 1300 240 1440 240 {lab=VSSA}
N 1440 240 1720 240 {lab=VSSA}
N 1720 240 2040 240 {lab=VSSA}
N 2040 240 2360 240 {lab=VSSA}
N 2360 240 2500 240 {lab=VSSA}
C {lab_pin.sym} -20 -110 0 0 {name=l87 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 340 -110 0 1 {name=l88 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 660 -110 0 1 {name=l89 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 -110 0 1 {name=l90 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1300 -110 0 1 {name=l91 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1720 -110 0 1 {name=l92 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2040 -110 0 1 {name=l93 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2360 -110 0 1 {name=l94 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 340 -460 0 0 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 240 0 0 {name=l96 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 -330 0 0 {name=l97 sig_type=std_logic lab=XCQ}
C {lab_pin.sym} 340 -250 0 0 {name=l101 sig_type=std_logic lab=XCP}
C {lab_pin.sym} 660 -330 0 0 {name=l98 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 980 -330 0 0 {name=l99 sig_type=std_logic lab=YCN}
C {lab_pin.sym} 980 30 0 0 {name=l100 sig_type=std_logic lab=XCN}
C {lab_pin.sym} 1300 -330 0 0 {name=l101 sig_type=std_logic lab=YCM}
C {lab_pin.sym} 1300 30 0 0 {name=l102 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 1720 -330 0 0 {name=l103 sig_type=std_logic lab=YBN}
C {lab_pin.sym} 1720 30 0 0 {name=l104 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 2040 -330 0 0 {name=l105 sig_type=std_logic lab=YBT}
C {lab_pin.sym} 2040 30 0 0 {name=l106 sig_type=std_logic lab=XBT}
C {lab_pin.sym} 2360 -330 0 0 {name=l107 sig_type=std_logic lab=YBC}
C {lab_pin.sym} 2360 30 0 0 {name=l108 sig_type=std_logic lab=XBC}
T {reference: IBIAS 20 uA} -170 180 0 0 0.2 0.2 {}
T {reference} -60 -520 0 0 0.25 0.25 {}
T {triode trim: 30 to 50 mV, rises hot} 350 -327 0 0 0.2 0.2 {}
T {level shift: 0.21 V, folding-source headroom} 370 -280 0 0 0.2 0.2 {}
T {PMOS cascode replica} 350 -187 0 0 0.2 0.2 {}
T {VCP branch: 10 uA} 350 173 0 0 0.2 0.2 {}
T {VCP: 10 uA} 300 -520 0 0 0.25 0.25 {}
T {folding-source replica} 670 -327 0 0 0.2 0.2 {}
T {cascode: replica at SP level} 670 -187 0 0 0.2 0.2 {}
T {VBP branch: 20 uA} 670 173 0 0 0.2 0.2 {}
T {VBP: 20 uA} 620 -520 0 0 0.25 0.25 {}
T {VCN branch: 10 uA} 990 -327 0 0 0.2 0.2 {}
T {mirror cascode} 990 -187 0 0 0.2 0.2 {}
T {level shift: 0.2 V, sink headroom} 990 33 0 0 0.2 0.2 {}
T {sink replica diode: one sink finger} 990 173 0 0 0.2 0.2 {}
T {VCN: 10 uA} 940 -520 0 0 0.25 0.25 {}
T {VCMI branch: 20 uA} 1310 -327 0 0 0.2 0.2 {}
T {mirror cascode} 1310 -187 0 0 0.2 0.2 {}
T {input-pair replica} 1310 33 0 0 0.2 0.2 {}
T {triode: tail drop 0.33 V} 1310 173 0 0 0.2 0.2 {}
T {VCMI: 20 uA} 1260 -520 0 0 0.25 0.25 {}
T {VCMI reservoir: 2 pF} 1465 180 0 0 0.2 0.2 {}
T {VBN branch: 10 uA} 1730 -327 0 0 0.2 0.2 {}
T {mirror cascode} 1730 -187 0 0 0.2 0.2 {}
T {cascode: replica at SN level} 1730 33 0 0 0.2 0.2 {}
T {sink replica: one sink finger} 1730 173 0 0 0.2 0.2 {}
T {VBN: 10 uA} 1680 -520 0 0 0.25 0.25 {}
T {VBT branch: 10 uA} 2050 -327 0 0 0.2 0.2 {}
T {mirror cascode} 2050 -187 0 0 0.2 0.2 {}
T {input replica: tail at its level} 2050 33 0 0 0.2 0.2 {}
T {tail replica} 2050 173 0 0 0.2 0.2 {}
T {VBT: 10 uA} 2000 -520 0 0 0.25 0.25 {}
T {VBCM branch: 10 uA} 2370 -327 0 0 0.2 0.2 {}
T {mirror cascode} 2370 -187 0 0 0.2 0.2 {}
T {cascode: replica at SN level} 2370 33 0 0 0.2 0.2 {}
T {CMC sink replica: one finger} 2370 173 0 0 0.2 0.2 {}
T {VBCM: 10 uA} 2320 -520 0 0 0.25 0.25 {}
T {VBCM reservoir: 1 pF} 2525 180 0 0 0.2 0.2 {}
T {wire loads} 0 410 0 0 0.3 0.3 {}
