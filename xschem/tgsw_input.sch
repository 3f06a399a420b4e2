v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tgsw_input.sch -- input bottom-plate sampling gate
============================================================} -40 -260 0 0 0.35 0.35 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=CKB}
C {iopin.sym} -300 0 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p6 lab=VSSA}
T {main pair} 0 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -80 0 0 {name=MN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -110 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 60 -50 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 -80 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {carries the lower half of the range} 0 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 80 0 0 {name=MP L=0.35 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 110 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 80 0 0 {name=l6 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 60 50 0 1 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 80 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {wide PMOS flattens the sum of both halves at ss_n40} 0 125 0 0 0.2 0.2 {}
T {The gate opens after PH1E has isolated the top plates, so its charge
never reaches the sampled charge and it carries no dummies.} 0 180 0 0 0.2 0.2 {}
T {wire loads} 700 -190 0 0 0.3 0.3 {}
C {capa.sym} 720 -60 0 0 {name=CWA m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 720 -90 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 720 -30 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {capa.sym} 800 -60 0 0 {name=CWB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 -90 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 -30 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {capa.sym} 880 -60 0 0 {name=CWCK m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 880 -90 0 0 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} 880 -30 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {capa.sym} 960 -60 0 0 {name=CWCKB m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 960 -90 0 0 {name=l15 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 960 -30 0 0 {name=l16 sig_type=std_logic lab=VSSA}
