v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tgsw_input.sch -- input bottom-plate sampling gate
============================================================} -420 -480 0 0 0.35 0.35 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=CKB}
C {iopin.sym} -300 0 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 2 0 {name=MP L=0.35 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l3 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {capa.sym} 1100 0 0 0 {name=CWA m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1100 -30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 1100 30 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {capa.sym} 1240 0 0 0 {name=CWB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1240 -30 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 1240 30 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {capa.sym} 1380 0 0 0 {name=CWCK m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1380 -30 0 0 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1380 30 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {capa.sym} 1520 0 0 0 {name=CWCKB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1520 -30 0 0 {name=l11 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1520 30 0 0 {name=l12 sig_type=std_logic lab=VSSA}
N 320 -30 320 -110 {lab=A}
N 320 30 320 110 {lab=B}
N 540 -30 540 -110 {lab=A}
N 540 30 540 110 {lab=B}
N 200 -110 320 -110 {lab=A}
N 320 -110 540 -110 {lab=A}
N 320 110 540 110 {lab=B}
N 540 110 660 110 {lab=B}
C {lab_pin.sym} 200 -110 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 660 110 0 1 {name=l14 sig_type=std_logic lab=B}
T {carries the lower half of the range} 70 45 0 0 0.2 0.2 {}
T {wide PMOS flattens the sum of both halves at ss_n40} 585 45 0 0 0.2 0.2 {}
T {main pair} 360 -230 0 0 0.25 0.25 {}
T {The gate opens after PH1E has isolated the top plates, so its charge
never reaches the sampled charge and it carries no dummies.} -40 360 0 0 0.2 0.2 {}
T {wire loads} 1100 -70 0 0 0.3 0.3 {}
