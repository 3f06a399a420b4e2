v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tgsw.sch -- transmission gate with half-size dummies
============================================================} -420 -480 0 0 0.35 0.35 {}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=A}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=CK}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=CKB}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 2 0 {name=MP L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l3 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -230 0 0 {name=MNDA L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 60 -230 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 230 0 0 {name=MNDB L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 60 230 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -230 0 0 {name=MPDA L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 -230 0 0 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} 800 -230 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 230 0 0 {name=MPDB L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 230 0 0 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 800 230 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {capa.sym} 1100 0 0 0 {name=CWA m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 1100 30 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {capa.sym} 1240 0 0 0 {name=CWB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1240 -30 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 1240 30 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {capa.sym} 1380 0 0 0 {name=CWCK m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1380 -30 0 0 {name=l17 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1380 30 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {capa.sym} 1520 0 0 0 {name=CWCKB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1520 30 0 0 {name=l20 sig_type=std_logic lab=VSSA}
N 320 -30 320 -110 {lab=A}
N 320 30 320 110 {lab=B}
N 540 -30 540 -110 {lab=A}
N 540 30 540 110 {lab=B}
N 60 -260 90 -260 {lab=A}
N 90 -260 90 -200 {lab=A}
N 90 -200 60 -200 {lab=A}
N 60 -200 60 -110 {lab=A}
N 60 200 90 200 {lab=B}
N 90 200 90 260 {lab=B}
N 90 260 60 260 {lab=B}
N 60 200 60 110 {lab=B}
N 800 -260 830 -260 {lab=A}
N 830 -260 830 -200 {lab=A}
N 830 -200 800 -200 {lab=A}
N 800 -200 800 -110 {lab=A}
N 800 200 830 200 {lab=B}
N 830 200 830 260 {lab=B}
N 830 260 800 260 {lab=B}
N 800 200 800 110 {lab=B}
N -40 -110 60 -110 {lab=A}
N 60 -110 200 -110 {lab=A}
N 200 -110 320 -110 {lab=A}
N 320 -110 540 -110 {lab=A}
N 540 -110 800 -110 {lab=A}
N 60 110 320 110 {lab=B}
N 320 110 540 110 {lab=B}
N 540 110 660 110 {lab=B}
N 660 110 800 110 {lab=B}
N 800 110 880 110 {lab=B}
C {lab_pin.sym} -40 -110 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 880 110 0 1 {name=l22 sig_type=std_logic lab=B}
T {1.2k at 0.85 V, ss_n40} 70 45 0 0 0.2 0.2 {}
T {2x N width, kit Lmin 0.35} 585 45 0 0 0.2 0.2 {}
T {main pair} 360 -230 0 0 0.25 0.25 {}
T {half of MN, side A} 100 -188 0 0 0.2 0.2 {}
T {half of MN, side B} 100 272 0 0 0.2 0.2 {}
T {half of MP, side A} 840 -188 0 0 0.2 0.2 {}
T {half of MP, side B} 840 272 0 0 0.2 0.2 {}
T {dummies, opposite phase} 0 -330 0 0 0.25 0.25 {}
T {wire loads} 1100 -70 0 0 0.3 0.3 {}
