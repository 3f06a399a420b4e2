v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cmfb.sch -- switched-capacitor common-mode feedback
============================================================} -40 -260 0 0 0.35 0.35 {}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=OUTP}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=VBCM}
C {opin.sym} -400 0 0 0 {name=p11 lab=CMC}
C {ipin.sym} -400 40 0 0 {name=p12 lab=PH1}
C {ipin.sym} -400 80 0 0 {name=p13 lab=PH1B}
C {ipin.sym} -400 120 0 0 {name=p14 lab=PH2}
C {ipin.sym} -400 160 0 0 {name=p15 lab=PH2B}
C {iopin.sym} -400 200 0 0 {name=p16 lab=VDDA}
C {iopin.sym} -400 240 0 0 {name=p17 lab=VSSA}
T {sense} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -100 0 0 {name=CCP model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -130 0 0 {name=l20 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 40 -70 0 0 {name=l21 sig_type=std_logic lab=OUTP}
T {75 fF, 3/20 of load} 0 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CCN model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l24 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 200 -70 0 0 {name=l25 sig_type=std_logic lab=OUTN}
T {75 fF, matches CCP} 160 -55 0 0 0.2 0.2 {}
T {refresh} 400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -100 0 0 {name=CRP model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=l29 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 440 -70 0 0 {name=l30 sig_type=std_logic lab=crp_out}
T {75 fF, halves CM error per cycle} 400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CRN model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l33 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 600 -70 0 0 {name=l34 sig_type=std_logic lab=crn_out}
T {75 fF, matches CRP} 560 -55 0 0 0.2 0.2 {}
T {PH1: charge Cr to VCM - VBCM} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 200 0 0 {name=MN1PO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l38 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 20 200 0 0 {name=l39 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 60 230 0 1 {name=l40 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 200 0 1 {name=l41 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 0 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MP1PO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l44 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 180 200 0 0 {name=l45 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 220 170 0 1 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 200 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 200 0 0 {name=MN1PC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l49 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 420 200 0 0 {name=l50 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 460 230 0 1 {name=l51 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 460 200 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MP1PC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l55 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 580 200 0 0 {name=l56 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 620 170 0 1 {name=l57 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 620 200 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 360 0 0 {name=MN1NO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l60 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 20 360 0 0 {name=l61 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 60 390 0 1 {name=l62 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 360 0 1 {name=l63 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 0 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 360 0 0 {name=MP1NO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l66 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 180 360 0 0 {name=l67 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 220 330 0 1 {name=l68 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 360 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 360 0 0 {name=MN1NC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 330 0 1 {name=l71 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 420 360 0 0 {name=l72 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 460 390 0 1 {name=l73 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 460 360 0 1 {name=l74 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 400 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 360 0 0 {name=MP1NC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l77 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 580 360 0 0 {name=l78 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 620 330 0 1 {name=l79 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 620 360 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {PH2: Cr across Cc} 900 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 200 0 0 {name=MN2PO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 170 0 1 {name=l83 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 920 200 0 0 {name=l84 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 960 230 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 960 200 0 1 {name=l86 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 900 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=MP2PO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l89 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 1080 200 0 0 {name=l90 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1120 170 0 1 {name=l91 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 200 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 200 0 0 {name=MN2PC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l94 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 1320 200 0 0 {name=l95 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1360 230 0 1 {name=l96 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1360 200 0 1 {name=l97 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 1300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MP2PC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l100 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 1480 200 0 0 {name=l101 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1520 170 0 1 {name=l102 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1520 200 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 360 0 0 {name=MN2NO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 330 0 1 {name=l105 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 920 360 0 0 {name=l106 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 960 390 0 1 {name=l107 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 960 360 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 900 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 360 0 0 {name=MP2NO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 390 0 1 {name=l111 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 1080 360 0 0 {name=l112 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1120 330 0 1 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1120 360 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 360 0 0 {name=MN2NC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l116 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 1320 360 0 0 {name=l117 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1360 390 0 1 {name=l118 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1360 360 0 1 {name=l119 sig_type=std_logic lab=VSSA}
T {12k at ss_n40, 0.6 ns on Cr} 1300 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 360 0 0 {name=MP2NC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l122 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 1480 360 0 0 {name=l123 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1520 330 0 1 {name=l124 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1520 360 0 1 {name=l125 sig_type=std_logic lab=VDDA}
T {wire loads} 0 500 0 0 0.3 0.3 {}
C {capa.sym} 40 600 0 0 {name=CW_outp m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 40 570 0 0 {name=l128 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 40 630 0 0 {name=l129 sig_type=std_logic lab=VSSA}
C {capa.sym} 120 600 0 0 {name=CW_outn m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 120 570 0 0 {name=l131 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 120 630 0 0 {name=l132 sig_type=std_logic lab=VSSA}
C {capa.sym} 200 600 0 0 {name=CW_cmc m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 200 570 0 0 {name=l134 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 200 630 0 0 {name=l135 sig_type=std_logic lab=VSSA}
C {capa.sym} 280 600 0 0 {name=CW_vcm m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 570 0 0 {name=l137 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 630 0 0 {name=l138 sig_type=std_logic lab=VSSA}
C {capa.sym} 360 600 0 0 {name=CW_vbcm m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 360 570 0 0 {name=l140 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 360 630 0 0 {name=l141 sig_type=std_logic lab=VSSA}
C {capa.sym} 440 600 0 0 {name=CW_ph1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 440 570 0 0 {name=l143 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 440 630 0 0 {name=l144 sig_type=std_logic lab=VSSA}
C {capa.sym} 520 600 0 0 {name=CW_ph1b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 520 570 0 0 {name=l146 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 520 630 0 0 {name=l147 sig_type=std_logic lab=VSSA}
C {capa.sym} 600 600 0 0 {name=CW_ph2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 600 570 0 0 {name=l149 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 600 630 0 0 {name=l150 sig_type=std_logic lab=VSSA}
C {capa.sym} 680 600 0 0 {name=CW_ph2b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 680 570 0 0 {name=l152 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 680 630 0 0 {name=l153 sig_type=std_logic lab=VSSA}
C {capa.sym} 760 600 0 0 {name=CW_crp_out m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 760 570 0 0 {name=l155 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 760 630 0 0 {name=l156 sig_type=std_logic lab=VSSA}
C {capa.sym} 840 600 0 0 {name=CW_crp_cm m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 840 570 0 0 {name=l158 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 840 630 0 0 {name=l159 sig_type=std_logic lab=VSSA}
C {capa.sym} 920 600 0 0 {name=CW_crn_out m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 920 570 0 0 {name=l161 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 920 630 0 0 {name=l162 sig_type=std_logic lab=VSSA}
C {capa.sym} 1000 600 0 0 {name=CW_crn_cm m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1000 570 0 0 {name=l164 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 1000 630 0 0 {name=l165 sig_type=std_logic lab=VSSA}
