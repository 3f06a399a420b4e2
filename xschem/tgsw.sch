v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tgsw.sch -- transmission gate with half-size dummies
============================================================} -40 -260 0 0 0.35 0.35 {}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=A}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=CK}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=CKB}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p12 lab=VSSA}
T {main pair} 0 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -80 0 0 {name=MN L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -110 0 1 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -80 0 0 {name=l16 sig_type=std_logic lab=CK}
C {lab_pin.sym} 60 -50 0 1 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 -80 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {1.2k at 0.85 V, ss_n40} 0 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 80 0 0 {name=MP L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 110 0 1 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 80 0 0 {name=l22 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 60 50 0 1 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 80 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {2x N width, kit Lmin 0.35} 0 125 0 0 0.2 0.2 {}
T {dummies, opposite phase} 260 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -80 0 0 {name=MNDA L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l28 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -80 0 0 {name=l29 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 320 -50 0 1 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -80 0 1 {name=l31 sig_type=std_logic lab=VSSA}
T {half of MN, side A} 260 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 0 {name=MNDB L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 80 0 0 {name=l35 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 320 110 0 1 {name=l36 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 80 0 1 {name=l37 sig_type=std_logic lab=VSSA}
T {half of MN, side B} 260 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -80 0 0 {name=MPDA L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -50 0 1 {name=l40 sig_type=std_logic lab=A}
C {lab_pin.sym} 500 -80 0 0 {name=l41 sig_type=std_logic lab=CK}
C {lab_pin.sym} 540 -110 0 1 {name=l42 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -80 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {half of MP, side A} 480 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 80 0 0 {name=MPDB L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 80 0 0 {name=l47 sig_type=std_logic lab=CK}
C {lab_pin.sym} 540 50 0 1 {name=l48 sig_type=std_logic lab=B}
C {lab_pin.sym} 540 80 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {half of MP, side B} 480 125 0 0 0.2 0.2 {}
T {wire loads} 700 -190 0 0 0.3 0.3 {}
C {capa.sym} 720 -60 0 0 {name=CWA m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 720 -90 0 0 {name=l53 sig_type=std_logic lab=A}
C {lab_pin.sym} 720 -30 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {capa.sym} 800 -60 0 0 {name=CWB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 -90 0 0 {name=l56 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 -30 0 0 {name=l57 sig_type=std_logic lab=VSSA}
C {capa.sym} 880 -60 0 0 {name=CWCK m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 880 -90 0 0 {name=l59 sig_type=std_logic lab=CK}
C {lab_pin.sym} 880 -30 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {capa.sym} 960 -60 0 0 {name=CWCKB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 960 -90 0 0 {name=l62 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 960 -30 0 0 {name=l63 sig_type=std_logic lab=VSSA}
