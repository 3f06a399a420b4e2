v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkgen.sch -- two-phase clock, gated sampling phases
============================================================} -420 -400 0 0 0.35 0.35 {}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -400 -130 0 0 {name=p8 lab=VSSD}
C {ipin.sym} -400 -100 0 0 {name=p9 lab=CLK}
C {ipin.sym} -400 -70 0 0 {name=p10 lab=SEL0}
C {ipin.sym} -400 -40 0 0 {name=p11 lab=SEL1}
C {ipin.sym} -400 -10 0 0 {name=p12 lab=HOLDX}
C {opin.sym} -400 20 0 0 {name=p13 lab=PH1}
C {opin.sym} -400 50 0 0 {name=p14 lab=PH1B}
C {opin.sym} -400 80 0 0 {name=p15 lab=PH1E}
C {opin.sym} -400 110 0 0 {name=p16 lab=PH1EB}
C {opin.sym} -400 140 0 0 {name=p17 lab=PH2}
C {opin.sym} -400 170 0 0 {name=p18 lab=PH2B}
C {opin.sym} -400 200 0 0 {name=p19 lab=CMPCK}
C {opin.sym} -400 230 0 0 {name=p20 lab=PH1I}
C {opin.sym} -400 260 0 0 {name=p21 lab=PH1IB}
C {opin.sym} -400 290 0 0 {name=p22 lab=PH1Z}
C {opin.sym} -400 320 0 0 {name=p23 lab=PH1ZB}
C {opin.sym} -400 350 0 0 {name=p24 lab=PH1P}
C {opin.sym} -400 380 0 0 {name=p25 lab=PH1PB}
C {opin.sym} -400 410 0 0 {name=p26 lab=PH1M}
C {opin.sym} -400 440 0 0 {name=p27 lab=PH1MB}
C {sky130_stdcells/and2b_1.sym} 0 0 0 0 {name=xtrk VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {sky130_stdcells/nand2b_1.sym} 0 150 0 0 {name=xtrkb VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 130 0 0 {name=l3 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} -60 170 0 0 {name=l4 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 150 0 1 {name=l5 sig_type=std_logic lab=track_b}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 240 0 0 0 {name=xdly1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/or2_1.sym} 480 0 0 0 {name=xhold1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 420 -20 0 0 {name=l6 sig_type=std_logic lab=track}
C {lab_pin.sym} 540 0 0 1 {name=l7 sig_type=std_logic lab=track_late}
C {sky130_stdcells/and2_2.sym} 0 300 0 0 {name=xcmp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 280 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -60 320 0 0 {name=l9 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} 60 300 0 1 {name=l10 sig_type=std_logic lab=CMPCK}
C {sky130_stdcells/nor2b_1.sym} 900 0 0 0 {name=xoff2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 -20 0 0 {name=l11 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 840 20 0 0 {name=l12 sig_type=std_logic lab=PH2B}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 1140 0 0 0 {name=xdly2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_4.sym} 1380 0 0 0 {name=xreq1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 -20 0 0 {name=l13 sig_type=std_logic lab=track}
C {sky130_stdcells/clkinv_2.sym} 1620 0 0 0 {name=xe1a VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkinv_4.sym} 1860 0 0 0 {name=xe1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1900 0 0 1 {name=l14 sig_type=std_logic lab=PH1E}
C {sky130_stdcells/clkinv_4.sym} 1860 130 0 0 {name=xe1b VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1820 130 0 0 {name=l15 sig_type=std_logic lab=ph1_early}
C {lab_pin.sym} 1900 130 0 1 {name=l16 sig_type=std_logic lab=PH1EB}
C {sky130_stdcells/and2_4.sym} 1380 300 0 0 {name=xreq1l VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 280 0 0 {name=l17 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1320 320 0 0 {name=l18 sig_type=std_logic lab=ph2_off_d}
C {sky130_stdcells/clkinv_4.sym} 1620 300 0 0 {name=xp1a VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkinv_16.sym} 1860 300 0 0 {name=xp1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1900 300 0 1 {name=l19 sig_type=std_logic lab=PH1}
C {sky130_stdcells/clkinv_16.sym} 1860 430 0 0 {name=xp1b VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1820 430 0 0 {name=l20 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 1900 430 0 1 {name=l21 sig_type=std_logic lab=PH1B}
C {sky130_stdcells/nor2b_1.sym} 900 650 0 0 {name=xoff1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 630 0 0 {name=l22 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 840 670 0 0 {name=l23 sig_type=std_logic lab=samp_off}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1140 650 0 0 {name=xdly3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_4.sym} 1380 650 0 0 {name=xreq2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 630 0 0 {name=l24 sig_type=std_logic lab=track_b}
C {sky130_stdcells/clkinv_4.sym} 1620 650 0 0 {name=xp2a VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/clkinv_16.sym} 1860 650 0 0 {name=xp2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1900 650 0 1 {name=l25 sig_type=std_logic lab=PH2}
C {sky130_stdcells/clkinv_16.sym} 1860 780 0 0 {name=xp2b VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1820 780 0 0 {name=l26 sig_type=std_logic lab=ph2_on}
C {lab_pin.sym} 1900 780 0 1 {name=l27 sig_type=std_logic lab=PH2B}
C {sky130_stdcells/nor2_1.sym} 0 1100 0 0 {name=xseli VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1080 0 0 {name=l28 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -60 1120 0 0 {name=l29 sig_type=std_logic lab=SEL1}
C {sky130_stdcells/nor2b_1.sym} 0 1400 0 0 {name=xselz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1380 0 0 {name=l30 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} -60 1420 0 0 {name=l31 sig_type=std_logic lab=SEL0}
C {sky130_stdcells/nor2b_1.sym} 0 1700 0 0 {name=xselp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1680 0 0 {name=l32 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -60 1720 0 0 {name=l33 sig_type=std_logic lab=SEL1}
C {sky130_stdcells/and2_1.sym} 0 2000 0 0 {name=xselm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1980 0 0 {name=l34 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -60 2020 0 0 {name=l35 sig_type=std_logic lab=SEL1}
C {sky130_stdcells/and4_1.sym} 1020 1250 0 0 {name=xsoff VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1190 0 0 {name=l36 sig_type=std_logic lab=PH1IB}
C {lab_pin.sym} 960 1230 0 0 {name=l37 sig_type=std_logic lab=PH1ZB}
C {lab_pin.sym} 960 1270 0 0 {name=l38 sig_type=std_logic lab=PH1PB}
C {lab_pin.sym} 960 1310 0 0 {name=l39 sig_type=std_logic lab=PH1MB}
C {lab_pin.sym} 1080 1250 0 1 {name=l40 sig_type=std_logic lab=samp_off}
C {sky130_stdcells/nand2_1.sym} 240 1100 0 0 {name=xgi VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 180 1080 0 0 {name=l41 sig_type=std_logic lab=ph1_early}
C {sky130_stdcells/clkinv_1.sym} 480 1100 0 0 {name=xti VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 1100 0 1 {name=l42 sig_type=std_logic lab=PH1I}
C {sky130_stdcells/clkinv_1.sym} 480 1230 0 0 {name=xbi VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1230 0 0 {name=l43 sig_type=std_logic lab=ph1i_n}
C {sky130_stdcells/clkinv_1.sym} 720 1230 0 0 {name=xci VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1230 0 1 {name=l44 sig_type=std_logic lab=PH1IB}
C {sky130_stdcells/nand2_1.sym} 240 1400 0 0 {name=xgz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 180 1380 0 0 {name=l45 sig_type=std_logic lab=ph1_on}
C {sky130_stdcells/clkinv_1.sym} 480 1400 0 0 {name=xtz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 1400 0 1 {name=l46 sig_type=std_logic lab=PH1Z}
C {sky130_stdcells/clkinv_1.sym} 480 1530 0 0 {name=xbz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1530 0 0 {name=l47 sig_type=std_logic lab=ph1z_n}
C {sky130_stdcells/clkinv_1.sym} 720 1530 0 0 {name=xcz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1530 0 1 {name=l48 sig_type=std_logic lab=PH1ZB}
C {sky130_stdcells/nand2_1.sym} 240 1700 0 0 {name=xgp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 180 1680 0 0 {name=l49 sig_type=std_logic lab=ph1_on}
C {sky130_stdcells/clkinv_1.sym} 480 1700 0 0 {name=xtp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 1700 0 1 {name=l50 sig_type=std_logic lab=PH1P}
C {sky130_stdcells/clkinv_1.sym} 480 1830 0 0 {name=xbp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1830 0 0 {name=l51 sig_type=std_logic lab=ph1p_n}
C {sky130_stdcells/clkinv_1.sym} 720 1830 0 0 {name=xcp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1830 0 1 {name=l52 sig_type=std_logic lab=PH1PB}
C {sky130_stdcells/nand2_1.sym} 240 2000 0 0 {name=xgm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 180 1980 0 0 {name=l53 sig_type=std_logic lab=ph1_on}
C {sky130_stdcells/clkinv_1.sym} 480 2000 0 0 {name=xtm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 2000 0 1 {name=l54 sig_type=std_logic lab=PH1M}
C {sky130_stdcells/clkinv_1.sym} 480 2130 0 0 {name=xbm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 2130 0 0 {name=l55 sig_type=std_logic lab=ph1m_n}
C {sky130_stdcells/clkinv_1.sym} 720 2130 0 0 {name=xcm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 2130 0 1 {name=l56 sig_type=std_logic lab=PH1MB}
C {capa.sym} 0 2500 0 0 {name=cw_clk m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 2470 0 0 {name=l57 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 2530 0 0 {name=l58 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 2500 0 0 {name=cw_sel0 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 140 2470 0 0 {name=l59 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 140 2530 0 0 {name=l60 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 2500 0 0 {name=cw_sel1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 2470 0 0 {name=l61 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 280 2530 0 0 {name=l62 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 2500 0 0 {name=cw_holdx m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 420 2470 0 0 {name=l63 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} 420 2530 0 0 {name=l64 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 2500 0 0 {name=cw_ph1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 560 2470 0 0 {name=l65 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 560 2530 0 0 {name=l66 sig_type=std_logic lab=VSSD}
C {capa.sym} 700 2500 0 0 {name=cw_ph1b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 700 2470 0 0 {name=l67 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 700 2530 0 0 {name=l68 sig_type=std_logic lab=VSSD}
C {capa.sym} 840 2500 0 0 {name=cw_ph1e m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 840 2470 0 0 {name=l69 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 840 2530 0 0 {name=l70 sig_type=std_logic lab=VSSD}
C {capa.sym} 980 2500 0 0 {name=cw_ph1eb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 980 2470 0 0 {name=l71 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 980 2530 0 0 {name=l72 sig_type=std_logic lab=VSSD}
C {capa.sym} 1120 2500 0 0 {name=cw_ph2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1120 2470 0 0 {name=l73 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1120 2530 0 0 {name=l74 sig_type=std_logic lab=VSSD}
C {capa.sym} 1260 2500 0 0 {name=cw_ph2b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1260 2470 0 0 {name=l75 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1260 2530 0 0 {name=l76 sig_type=std_logic lab=VSSD}
C {capa.sym} 1400 2500 0 0 {name=cw_cmpck m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1400 2470 0 0 {name=l77 sig_type=std_logic lab=CMPCK}
C {lab_pin.sym} 1400 2530 0 0 {name=l78 sig_type=std_logic lab=VSSD}
C {capa.sym} 1540 2500 0 0 {name=cw_ph1i m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1540 2470 0 0 {name=l79 sig_type=std_logic lab=PH1I}
C {lab_pin.sym} 1540 2530 0 0 {name=l80 sig_type=std_logic lab=VSSD}
C {capa.sym} 0 2660 0 0 {name=cw_ph1ib m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 2630 0 0 {name=l81 sig_type=std_logic lab=PH1IB}
C {lab_pin.sym} 0 2690 0 0 {name=l82 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 2660 0 0 {name=cw_ph1z m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 140 2630 0 0 {name=l83 sig_type=std_logic lab=PH1Z}
C {lab_pin.sym} 140 2690 0 0 {name=l84 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 2660 0 0 {name=cw_ph1zb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 2630 0 0 {name=l85 sig_type=std_logic lab=PH1ZB}
C {lab_pin.sym} 280 2690 0 0 {name=l86 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 2660 0 0 {name=cw_ph1p m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 420 2630 0 0 {name=l87 sig_type=std_logic lab=PH1P}
C {lab_pin.sym} 420 2690 0 0 {name=l88 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 2660 0 0 {name=cw_ph1pb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 560 2630 0 0 {name=l89 sig_type=std_logic lab=PH1PB}
C {lab_pin.sym} 560 2690 0 0 {name=l90 sig_type=std_logic lab=VSSD}
C {capa.sym} 700 2660 0 0 {name=cw_ph1m m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 700 2630 0 0 {name=l91 sig_type=std_logic lab=PH1M}
C {lab_pin.sym} 700 2690 0 0 {name=l92 sig_type=std_logic lab=VSSD}
C {capa.sym} 840 2660 0 0 {name=cw_ph1mb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 840 2630 0 0 {name=l93 sig_type=std_logic lab=PH1MB}
C {lab_pin.sym} 840 2690 0 0 {name=l94 sig_type=std_logic lab=VSSD}
C {capa.sym} 980 2660 0 0 {name=cw_track m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 2630 0 0 {name=l95 sig_type=std_logic lab=track}
C {lab_pin.sym} 980 2690 0 0 {name=l96 sig_type=std_logic lab=VSSD}
C {capa.sym} 1120 2660 0 0 {name=cw_track_b m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1120 2630 0 0 {name=l97 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1120 2690 0 0 {name=l98 sig_type=std_logic lab=VSSD}
C {capa.sym} 1260 2660 0 0 {name=cw_ph2_off m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1260 2630 0 0 {name=l99 sig_type=std_logic lab=ph2_off}
C {lab_pin.sym} 1260 2690 0 0 {name=l100 sig_type=std_logic lab=VSSD}
C {capa.sym} 1400 2660 0 0 {name=cw_ph2_off_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 2630 0 0 {name=l101 sig_type=std_logic lab=ph2_off_d}
C {lab_pin.sym} 1400 2690 0 0 {name=l102 sig_type=std_logic lab=VSSD}
C {capa.sym} 1540 2660 0 0 {name=cw_ph1_early m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1540 2630 0 0 {name=l103 sig_type=std_logic lab=ph1_early}
C {lab_pin.sym} 1540 2690 0 0 {name=l104 sig_type=std_logic lab=VSSD}
C {capa.sym} 0 2820 0 0 {name=cw_ph1e_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2790 0 0 {name=l105 sig_type=std_logic lab=ph1e_n}
C {lab_pin.sym} 0 2850 0 0 {name=l106 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 2820 0 0 {name=cw_track_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 140 2790 0 0 {name=l107 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 140 2850 0 0 {name=l108 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 2820 0 0 {name=cw_track_late m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 2790 0 0 {name=l109 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 280 2850 0 0 {name=l110 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 2820 0 0 {name=cw_ph1_on m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 2790 0 0 {name=l111 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 420 2850 0 0 {name=l112 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 2820 0 0 {name=cw_ph1_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 2790 0 0 {name=l113 sig_type=std_logic lab=ph1_n}
C {lab_pin.sym} 560 2850 0 0 {name=l114 sig_type=std_logic lab=VSSD}
C {capa.sym} 700 2820 0 0 {name=cw_ph1_off m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 2790 0 0 {name=l115 sig_type=std_logic lab=ph1_off}
C {lab_pin.sym} 700 2850 0 0 {name=l116 sig_type=std_logic lab=VSSD}
C {capa.sym} 840 2820 0 0 {name=cw_ph1_off_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 840 2790 0 0 {name=l117 sig_type=std_logic lab=ph1_off_d}
C {lab_pin.sym} 840 2850 0 0 {name=l118 sig_type=std_logic lab=VSSD}
C {capa.sym} 980 2820 0 0 {name=cw_ph2_on m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 2790 0 0 {name=l119 sig_type=std_logic lab=ph2_on}
C {lab_pin.sym} 980 2850 0 0 {name=l120 sig_type=std_logic lab=VSSD}
C {capa.sym} 1120 2820 0 0 {name=cw_ph2_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1120 2790 0 0 {name=l121 sig_type=std_logic lab=ph2_n}
C {lab_pin.sym} 1120 2850 0 0 {name=l122 sig_type=std_logic lab=VSSD}
C {capa.sym} 1260 2820 0 0 {name=cw_seli m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1260 2790 0 0 {name=l123 sig_type=std_logic lab=seli}
C {lab_pin.sym} 1260 2850 0 0 {name=l124 sig_type=std_logic lab=VSSD}
C {capa.sym} 1400 2820 0 0 {name=cw_selz m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 2790 0 0 {name=l125 sig_type=std_logic lab=selz}
C {lab_pin.sym} 1400 2850 0 0 {name=l126 sig_type=std_logic lab=VSSD}
C {capa.sym} 1540 2820 0 0 {name=cw_selp m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1540 2790 0 0 {name=l127 sig_type=std_logic lab=selp}
C {lab_pin.sym} 1540 2850 0 0 {name=l128 sig_type=std_logic lab=VSSD}
C {capa.sym} 0 2980 0 0 {name=cw_selm m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2950 0 0 {name=l129 sig_type=std_logic lab=selm}
C {lab_pin.sym} 0 3010 0 0 {name=l130 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 2980 0 0 {name=cw_ph1i_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 140 2950 0 0 {name=l131 sig_type=std_logic lab=ph1i_n}
C {lab_pin.sym} 140 3010 0 0 {name=l132 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 2980 0 0 {name=cw_ph1i_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 2950 0 0 {name=l133 sig_type=std_logic lab=ph1i_d}
C {lab_pin.sym} 280 3010 0 0 {name=l134 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 2980 0 0 {name=cw_ph1z_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 2950 0 0 {name=l135 sig_type=std_logic lab=ph1z_n}
C {lab_pin.sym} 420 3010 0 0 {name=l136 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 2980 0 0 {name=cw_ph1z_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 2950 0 0 {name=l137 sig_type=std_logic lab=ph1z_d}
C {lab_pin.sym} 560 3010 0 0 {name=l138 sig_type=std_logic lab=VSSD}
C {capa.sym} 700 2980 0 0 {name=cw_ph1p_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 2950 0 0 {name=l139 sig_type=std_logic lab=ph1p_n}
C {lab_pin.sym} 700 3010 0 0 {name=l140 sig_type=std_logic lab=VSSD}
C {capa.sym} 840 2980 0 0 {name=cw_ph1p_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 840 2950 0 0 {name=l141 sig_type=std_logic lab=ph1p_d}
C {lab_pin.sym} 840 3010 0 0 {name=l142 sig_type=std_logic lab=VSSD}
C {capa.sym} 980 2980 0 0 {name=cw_ph1m_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 2950 0 0 {name=l143 sig_type=std_logic lab=ph1m_n}
C {lab_pin.sym} 980 3010 0 0 {name=l144 sig_type=std_logic lab=VSSD}
C {capa.sym} 1120 2980 0 0 {name=cw_ph1m_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1120 2950 0 0 {name=l145 sig_type=std_logic lab=ph1m_d}
C {lab_pin.sym} 1120 3010 0 0 {name=l146 sig_type=std_logic lab=VSSD}
C {capa.sym} 1260 2980 0 0 {name=cw_samp_off m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1260 2950 0 0 {name=l147 sig_type=std_logic lab=samp_off}
C {lab_pin.sym} 1260 3010 0 0 {name=l148 sig_type=std_logic lab=VSSD}
N 60 0 130 0 {lab=track}
N 130 0 200 0 {lab=track}
N 280 0 350 0 {lab=track_d}
N 350 0 350 20 {lab=track_d}
N 350 20 420 20 {lab=track_d}
N 960 0 1030 0 {lab=ph2_off}
N 1030 0 1100 0 {lab=ph2_off}
N 1180 0 1250 0 {lab=ph2_off_d}
N 1250 0 1250 20 {lab=ph2_off_d}
N 1250 20 1320 20 {lab=ph2_off_d}
N 1440 0 1510 0 {lab=ph1_early}
N 1510 0 1580 0 {lab=ph1_early}
N 1660 0 1740 0 {lab=ph1e_n}
N 1740 0 1820 0 {lab=ph1e_n}
N 1440 300 1510 300 {lab=ph1_on}
N 1510 300 1580 300 {lab=ph1_on}
N 1660 300 1740 300 {lab=ph1_n}
N 1740 300 1820 300 {lab=ph1_n}
N 960 650 1030 650 {lab=ph1_off}
N 1030 650 1100 650 {lab=ph1_off}
N 1180 650 1250 650 {lab=ph1_off_d}
N 1250 650 1250 670 {lab=ph1_off_d}
N 1250 670 1320 670 {lab=ph1_off_d}
N 1440 650 1510 650 {lab=ph2_on}
N 1510 650 1580 650 {lab=ph2_on}
N 1660 650 1740 650 {lab=ph2_n}
N 1740 650 1820 650 {lab=ph2_n}
N 60 1100 120 1100 {lab=seli}
N 120 1100 120 1120 {lab=seli}
N 120 1120 180 1120 {lab=seli}
N 300 1100 370 1100 {lab=ph1i_n}
N 370 1100 440 1100 {lab=ph1i_n}
N 520 1230 600 1230 {lab=ph1i_d}
N 600 1230 680 1230 {lab=ph1i_d}
N 60 1400 120 1400 {lab=selz}
N 120 1400 120 1420 {lab=selz}
N 120 1420 180 1420 {lab=selz}
N 300 1400 370 1400 {lab=ph1z_n}
N 370 1400 440 1400 {lab=ph1z_n}
N 520 1530 600 1530 {lab=ph1z_d}
N 600 1530 680 1530 {lab=ph1z_d}
N 60 1700 120 1700 {lab=selp}
N 120 1700 120 1720 {lab=selp}
N 120 1720 180 1720 {lab=selp}
N 300 1700 370 1700 {lab=ph1p_n}
N 370 1700 440 1700 {lab=ph1p_n}
N 520 1830 600 1830 {lab=ph1p_d}
N 600 1830 680 1830 {lab=ph1p_d}
N 60 2000 120 2000 {lab=selm}
N 120 2000 120 2020 {lab=selm}
N 120 2020 180 2020 {lab=selm}
N 300 2000 370 2000 {lab=ph1m_n}
N 370 2000 440 2000 {lab=ph1m_n}
N 520 2130 600 2130 {lab=ph1m_d}
N 600 2130 680 2130 {lab=ph1m_d}
C {lab_pin.sym} 60 0 0 0 {name=l149 sig_type=std_logic lab=track}
C {lab_pin.sym} 280 0 0 0 {name=l150 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 960 0 0 0 {name=l151 sig_type=std_logic lab=ph2_off}
C {lab_pin.sym} 1180 0 0 0 {name=l152 sig_type=std_logic lab=ph2_off_d}
C {lab_pin.sym} 1440 0 0 0 {name=l153 sig_type=std_logic lab=ph1_early}
C {lab_pin.sym} 1660 0 0 0 {name=l154 sig_type=std_logic lab=ph1e_n}
C {lab_pin.sym} 1440 300 0 0 {name=l155 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 1660 300 0 0 {name=l156 sig_type=std_logic lab=ph1_n}
C {lab_pin.sym} 960 650 0 0 {name=l157 sig_type=std_logic lab=ph1_off}
C {lab_pin.sym} 1180 650 0 0 {name=l158 sig_type=std_logic lab=ph1_off_d}
C {lab_pin.sym} 1440 650 0 0 {name=l159 sig_type=std_logic lab=ph2_on}
C {lab_pin.sym} 1660 650 0 0 {name=l160 sig_type=std_logic lab=ph2_n}
C {lab_pin.sym} 60 1100 0 0 {name=l161 sig_type=std_logic lab=seli}
C {lab_pin.sym} 300 1100 0 0 {name=l162 sig_type=std_logic lab=ph1i_n}
C {lab_pin.sym} 520 1230 0 0 {name=l163 sig_type=std_logic lab=ph1i_d}
C {lab_pin.sym} 60 1400 0 0 {name=l164 sig_type=std_logic lab=selz}
C {lab_pin.sym} 300 1400 0 0 {name=l165 sig_type=std_logic lab=ph1z_n}
C {lab_pin.sym} 520 1530 0 0 {name=l166 sig_type=std_logic lab=ph1z_d}
C {lab_pin.sym} 60 1700 0 0 {name=l167 sig_type=std_logic lab=selp}
C {lab_pin.sym} 300 1700 0 0 {name=l168 sig_type=std_logic lab=ph1p_n}
C {lab_pin.sym} 520 1830 0 0 {name=l169 sig_type=std_logic lab=ph1p_d}
C {lab_pin.sym} 60 2000 0 0 {name=l170 sig_type=std_logic lab=selm}
C {lab_pin.sym} 300 2000 0 0 {name=l171 sig_type=std_logic lab=ph1m_n}
C {lab_pin.sym} 520 2130 0 0 {name=l172 sig_type=std_logic lab=ph1m_d}
T {PH1E leads PH1} 180 60 0 0 0.2 0.2 {}
T {track request, gated by HOLDX} -80 -110 0 0 0.25 0.25 {}
T {two comparator clocks} -60 360 0 0 0.2 0.2 {}
T {non-overlap gap} 1080 60 0 0 0.2 0.2 {}
T {two top-plate switches} 1800 60 0 0 0.2 0.2 {}
T {phase 1: waits for phase 2 off} 820 -110 0 0 0.25 0.25 {}
T {output reset and CMFB} 1800 360 0 0 0.2 0.2 {}
T {output reset and CMFB} 1800 490 0 0 0.2 0.2 {}
T {non-overlap gap} 1080 710 0 0 0.2 0.2 {}
T {eight switch gates} 1800 710 0 0 0.2 0.2 {}
T {phase 2: waits for phase 1 off} 820 540 0 0 0.25 0.25 {}
T {eight switch gates} 1800 840 0 0 0.2 0.2 {}
T {signal phase, timed by PH1E} -60 1160 0 0 0.2 0.2 {}
T {The signal phase falls with PH1E. The bootstrapped switches open only after
the level shift into VDDA, the non-overlap of their phases and their own
turn-off, and must be off before PH2 rises, while the top plates are already
open. The clkgen bench times that lead (boot_lead_ns).} -60 1300 0 0 0.2 0.2 {}
T {selector decode, SEL[1:0], and sampling phases} -80 990 0 0 0.25 0.25 {}
T {bootstrapped switch driver} 660 1290 0 0 0.2 0.2 {}
T {one sampling phase} -60 1460 0 0 0.2 0.2 {}
T {four small zero-level gates} 660 1590 0 0 0.2 0.2 {}
T {one sampling phase} -60 1760 0 0 0.2 0.2 {}
T {four small positive-step gates} 660 1890 0 0 0.2 0.2 {}
T {one sampling phase} -60 2060 0 0 0.2 0.2 {}
T {four small negative-step gates} 660 2190 0 0 0.2 0.2 {}
T {every sampling gate off} 900 1000 0 0 0.2 0.2 {}
T {The complements rise last, and PH1B rises a stage before PH1 falls,
so PH1 and these four stand for every transmission gate of the track phase.} 900 1060 0 0 0.2 0.2 {}
T {wire loads} 0 2430 0 0 0.3 0.3 {}
