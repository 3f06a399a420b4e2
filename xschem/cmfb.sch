v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cmfb.sch -- switched-capacitor common-mode feedback
============================================================} -420 -640 0 0 0.35 0.35 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -420 1 0 {name=CCP model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 420 1 0 {name=CCN model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -160 1 0 {name=CRP model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 160 1 0 {name=CRN model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 405 -280 2 0 {name=MN1PO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 425 -280 0 1 {name=l1 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 385 -280 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 235 -280 0 0 {name=MP1PO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 215 -280 0 0 {name=l3 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 255 -280 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 885 -280 2 0 {name=MN1PC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 905 -280 0 1 {name=l5 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 865 -280 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 715 -280 0 0 {name=MP1PC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 695 -280 0 0 {name=l7 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 735 -280 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 405 280 0 1 {name=MN1NO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 425 280 0 1 {name=l9 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 385 280 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 235 280 2 1 {name=MP1NO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 215 280 0 0 {name=l11 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 255 280 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 885 280 0 1 {name=MN1NC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 905 280 0 1 {name=l13 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 865 280 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 715 280 2 1 {name=MP1NC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 695 280 0 0 {name=l15 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 735 280 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 85 -280 2 0 {name=MN2PO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 105 -280 0 1 {name=l17 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 65 -280 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -85 -280 0 0 {name=MP2PO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -105 -280 0 0 {name=l19 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} -65 -280 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1205 -280 2 0 {name=MN2PC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1225 -280 0 1 {name=l21 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1185 -280 0 0 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1035 -280 0 0 {name=MP2PC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1015 -280 0 0 {name=l23 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1055 -280 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 85 280 0 1 {name=MN2NO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 105 280 0 1 {name=l25 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 65 280 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -85 280 2 1 {name=MP2NO L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -105 280 0 0 {name=l27 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} -65 280 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1205 280 0 1 {name=MN2NC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1225 280 0 1 {name=l29 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1185 280 0 0 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1035 280 2 1 {name=MP2NC L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1015 280 0 0 {name=l31 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1055 280 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {capa.sym} 0 660 0 0 {name=CW_outp m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 630 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 690 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {capa.sym} 140 660 0 0 {name=CW_outn m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 140 630 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 140 690 0 0 {name=l36 sig_type=std_logic lab=VSSA}
C {capa.sym} 280 660 0 0 {name=CW_cmc m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 280 630 0 0 {name=l37 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 280 690 0 0 {name=l38 sig_type=std_logic lab=VSSA}
C {capa.sym} 420 660 0 0 {name=CW_vcm m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 420 630 0 0 {name=l39 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 690 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {capa.sym} 560 660 0 0 {name=CW_vbcm m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 560 630 0 0 {name=l41 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 560 690 0 0 {name=l42 sig_type=std_logic lab=VSSA}
C {capa.sym} 700 660 0 0 {name=CW_ph1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 700 630 0 0 {name=l43 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 700 690 0 0 {name=l44 sig_type=std_logic lab=VSSA}
C {capa.sym} 840 660 0 0 {name=CW_ph1b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 840 630 0 0 {name=l45 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 840 690 0 0 {name=l46 sig_type=std_logic lab=VSSA}
C {capa.sym} 980 660 0 0 {name=CW_ph2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 980 630 0 0 {name=l47 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 980 690 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {capa.sym} 1120 660 0 0 {name=CW_ph2b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1120 630 0 0 {name=l49 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1120 690 0 0 {name=l50 sig_type=std_logic lab=VSSA}
C {capa.sym} 1260 660 0 0 {name=CW_crp_out m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1260 630 0 0 {name=l51 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 1260 690 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {capa.sym} 0 820 0 0 {name=CW_crp_cm m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 790 0 0 {name=l53 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 0 850 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {capa.sym} 140 820 0 0 {name=CW_crn_out m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 140 790 0 0 {name=l55 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 140 850 0 0 {name=l56 sig_type=std_logic lab=VSSA}
C {capa.sym} 280 820 0 0 {name=CW_crn_cm m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 280 790 0 0 {name=l57 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 280 850 0 0 {name=l58 sig_type=std_logic lab=VSSA}
N -65 -310 -65 -340 {lab=OUTP}
N -65 -340 0 -340 {lab=OUTP}
N 0 -340 65 -340 {lab=OUTP}
N 65 -340 65 -310 {lab=OUTP}
N -65 -250 -65 -220 {lab=crp_out}
N -65 -220 0 -220 {lab=crp_out}
N 0 -220 65 -220 {lab=crp_out}
N 65 -220 65 -250 {lab=crp_out}
N 255 -310 255 -340 {lab=VCM}
N 255 -340 320 -340 {lab=VCM}
N 320 -340 385 -340 {lab=VCM}
N 385 -340 385 -310 {lab=VCM}
N 255 -250 255 -220 {lab=crp_out}
N 255 -220 320 -220 {lab=crp_out}
N 320 -220 385 -220 {lab=crp_out}
N 385 -220 385 -250 {lab=crp_out}
N 735 -310 735 -340 {lab=VBCM}
N 735 -340 800 -340 {lab=VBCM}
N 800 -340 865 -340 {lab=VBCM}
N 865 -340 865 -310 {lab=VBCM}
N 735 -250 735 -220 {lab=crp_cm}
N 735 -220 800 -220 {lab=crp_cm}
N 800 -220 865 -220 {lab=crp_cm}
N 865 -220 865 -250 {lab=crp_cm}
N 1055 -310 1055 -340 {lab=CMC}
N 1055 -340 1120 -340 {lab=CMC}
N 1120 -340 1185 -340 {lab=CMC}
N 1185 -340 1185 -310 {lab=CMC}
N 1055 -250 1055 -220 {lab=crp_cm}
N 1055 -220 1120 -220 {lab=crp_cm}
N 1120 -220 1185 -220 {lab=crp_cm}
N 1185 -220 1185 -250 {lab=crp_cm}
N 0 -220 0 -160 {lab=crp_out}
N 320 -220 320 -160 {lab=crp_out}
N 800 -220 800 -160 {lab=crp_cm}
N 1120 -220 1120 -160 {lab=crp_cm}
N 0 -160 320 -160 {lab=crp_out}
N 320 -160 530 -160 {lab=crp_out}
N 590 -160 800 -160 {lab=crp_cm}
N 800 -160 1120 -160 {lab=crp_cm}
N 0 -340 0 -420 {lab=OUTP}
N 0 -420 530 -420 {lab=OUTP}
N 590 -420 1120 -420 {lab=CMC}
N 1120 -420 1400 -420 {lab=CMC}
N 1400 -420 1400 0 {lab=CMC}
N 1120 -340 1120 -420 {lab=CMC}
N 320 -340 320 -380 {lab=VCM}
N 800 -340 800 -380 {lab=VBCM}
N -65 250 -65 220 {lab=crn_out}
N -65 220 0 220 {lab=crn_out}
N 0 220 65 220 {lab=crn_out}
N 65 220 65 250 {lab=crn_out}
N -65 310 -65 340 {lab=OUTN}
N -65 340 0 340 {lab=OUTN}
N 0 340 65 340 {lab=OUTN}
N 65 340 65 310 {lab=OUTN}
N 255 250 255 220 {lab=crn_out}
N 255 220 320 220 {lab=crn_out}
N 320 220 385 220 {lab=crn_out}
N 385 220 385 250 {lab=crn_out}
N 255 310 255 340 {lab=VCM}
N 255 340 320 340 {lab=VCM}
N 320 340 385 340 {lab=VCM}
N 385 340 385 310 {lab=VCM}
N 735 250 735 220 {lab=crn_cm}
N 735 220 800 220 {lab=crn_cm}
N 800 220 865 220 {lab=crn_cm}
N 865 220 865 250 {lab=crn_cm}
N 735 310 735 340 {lab=VBCM}
N 735 340 800 340 {lab=VBCM}
N 800 340 865 340 {lab=VBCM}
N 865 340 865 310 {lab=VBCM}
N 1055 250 1055 220 {lab=crn_cm}
N 1055 220 1120 220 {lab=crn_cm}
N 1120 220 1185 220 {lab=crn_cm}
N 1185 220 1185 250 {lab=crn_cm}
N 1055 310 1055 340 {lab=CMC}
N 1055 340 1120 340 {lab=CMC}
N 1120 340 1185 340 {lab=CMC}
N 1185 340 1185 310 {lab=CMC}
N 0 220 0 160 {lab=crn_out}
N 320 220 320 160 {lab=crn_out}
N 800 220 800 160 {lab=crn_cm}
N 1120 220 1120 160 {lab=crn_cm}
N 0 160 320 160 {lab=crn_out}
N 320 160 530 160 {lab=crn_out}
N 590 160 800 160 {lab=crn_cm}
N 800 160 1120 160 {lab=crn_cm}
N 0 340 0 420 {lab=OUTN}
N 0 420 530 420 {lab=OUTN}
N 590 420 1120 420 {lab=CMC}
N 1120 420 1400 420 {lab=CMC}
N 1400 420 1400 0 {lab=CMC}
N 1120 340 1120 420 {lab=CMC}
N 320 340 320 380 {lab=VCM}
N 800 340 800 380 {lab=VBCM}
C {lab_pin.sym} 320 -380 0 0 {name=l59 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 800 -380 0 0 {name=l60 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 0 -420 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 -160 0 0 {name=l62 sig_type=std_logic lab=crp_out}
C {lab_pin.sym} 1120 -160 0 1 {name=l63 sig_type=std_logic lab=crp_cm}
C {lab_pin.sym} 320 380 0 0 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 800 380 0 0 {name=l65 sig_type=std_logic lab=VBCM}
C {lab_pin.sym} 0 420 0 0 {name=l66 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 160 0 0 {name=l67 sig_type=std_logic lab=crn_out}
C {lab_pin.sym} 1120 160 0 1 {name=l68 sig_type=std_logic lab=crn_cm}
C {lab_pin.sym} 1400 0 0 1 {name=l69 sig_type=std_logic lab=CMC}
T {12k at ss_n40, 0.6 ns on Cr} 20 -200 0 0 0.2 0.2 {}
T {12k at ss_n40, 0.6 ns on Cr} 340 -200 0 0 0.2 0.2 {}
T {12k at ss_n40, 0.6 ns on Cr} 820 -200 0 0 0.2 0.2 {}
T {12k at ss_n40, 0.6 ns on Cr} 1140 -200 0 0 0.2 0.2 {}
T {75 fF, halves CM error per cycle} 500 -210 0 0 0.2 0.2 {}
T {75 fF, 3/20 of load} 500 -470 0 0 0.2 0.2 {}
T {12k at ss_n40, 0.6 ns on Cr} 20 205 0 0 0.2 0.2 {}
T {12k at ss_n40, 0.6 ns on Cr} 340 205 0 0 0.2 0.2 {}
T {12k at ss_n40, 0.6 ns on Cr} 820 205 0 0 0.2 0.2 {}
T {12k at ss_n40, 0.6 ns on Cr} 1140 205 0 0 0.2 0.2 {}
T {75 fF, matches CRP} 500 200 0 0 0.2 0.2 {}
T {75 fF, matches CCP} 500 460 0 0 0.2 0.2 {}
T {sense} 540 -510 0 0 0.25 0.25 {}
T {PH1: charge Cr to VCM - VBCM} 200 -60 0 0 0.25 0.25 {}
T {PH2: Cr across Cc} 200 10 0 0 0.25 0.25 {}
T {refresh} 620 -110 0 0 0.25 0.25 {}
T {wire loads} 0 590 0 0 0.3 0.3 {}
