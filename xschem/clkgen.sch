v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkgen.sch -- two-phase clock, gated sampling phases
============================================================} -40 -260 0 0 0.35 0.35 {}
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
T {track request, gated by HOLDX} -40 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/and2b_1.sym} 0 0 0 0 {name=xtrk VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l30 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} -60 20 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l32 sig_type=std_logic lab=track}
C {sky130_stdcells/nand2b_1.sym} 0 140 0 0 {name=xtrkb VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 120 0 0 {name=l34 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} -60 160 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 140 0 1 {name=l36 sig_type=std_logic lab=track_b}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 260 280 0 0 {name=xdly1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 280 0 0 {name=l38 sig_type=std_logic lab=track}
C {lab_pin.sym} 300 280 0 1 {name=l39 sig_type=std_logic lab=track_d}
T {PH1E leads PH1} 220 325 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 520 280 0 0 {name=xhold1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 260 0 0 {name=l42 sig_type=std_logic lab=track}
C {lab_pin.sym} 460 300 0 0 {name=l43 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 580 280 0 1 {name=l44 sig_type=std_logic lab=track_late}
C {sky130_stdcells/and2_2.sym} 0 420 0 0 {name=xcmp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 400 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -60 440 0 0 {name=l47 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} 60 420 0 1 {name=l48 sig_type=std_logic lab=CMPCK}
T {two comparator clocks} -40 465 0 0 0.2 0.2 {}
T {phase 1: waits for phase 2 off} 460 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2b_1.sym} 260 0 0 0 {name=xoff2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 -20 0 0 {name=l52 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 200 20 0 0 {name=l53 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 320 0 0 1 {name=l54 sig_type=std_logic lab=ph2_off}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 520 0 0 0 {name=xdly2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 0 0 0 {name=l56 sig_type=std_logic lab=ph2_off}
C {lab_pin.sym} 560 0 0 1 {name=l57 sig_type=std_logic lab=ph2_off_d}
T {non-overlap gap} 480 45 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 780 0 0 0 {name=xreq1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 -20 0 0 {name=l60 sig_type=std_logic lab=track}
C {lab_pin.sym} 720 20 0 0 {name=l61 sig_type=std_logic lab=ph2_off_d}
C {lab_pin.sym} 840 0 0 1 {name=l62 sig_type=std_logic lab=ph1_early}
C {sky130_stdcells/clkinv_2.sym} 1040 0 0 0 {name=xe1a VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 0 0 0 {name=l64 sig_type=std_logic lab=ph1_early}
C {lab_pin.sym} 1080 0 0 1 {name=l65 sig_type=std_logic lab=ph1e_n}
C {sky130_stdcells/clkinv_4.sym} 1300 0 0 0 {name=xe1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 0 0 0 {name=l67 sig_type=std_logic lab=ph1e_n}
C {lab_pin.sym} 1340 0 0 1 {name=l68 sig_type=std_logic lab=PH1E}
T {two top-plate switches} 1260 45 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 1300 140 0 0 {name=xe1b VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 140 0 0 {name=l71 sig_type=std_logic lab=ph1_early}
C {lab_pin.sym} 1340 140 0 1 {name=l72 sig_type=std_logic lab=PH1EB}
C {sky130_stdcells/and2_4.sym} 780 280 0 0 {name=xreq1l VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 260 0 0 {name=l74 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 720 300 0 0 {name=l75 sig_type=std_logic lab=ph2_off_d}
C {lab_pin.sym} 840 280 0 1 {name=l76 sig_type=std_logic lab=ph1_on}
C {sky130_stdcells/clkinv_4.sym} 1560 280 0 0 {name=xp1a VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 280 0 0 {name=l78 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 1600 280 0 1 {name=l79 sig_type=std_logic lab=ph1_n}
C {sky130_stdcells/clkinv_16.sym} 1820 280 0 0 {name=xp1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 280 0 0 {name=l81 sig_type=std_logic lab=ph1_n}
C {lab_pin.sym} 1860 280 0 1 {name=l82 sig_type=std_logic lab=PH1}
T {output reset and CMFB} 1780 325 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 1820 420 0 0 {name=xp1b VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 420 0 0 {name=l85 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 1860 420 0 1 {name=l86 sig_type=std_logic lab=PH1B}
T {output reset and CMFB} 1780 465 0 0 0.2 0.2 {}
T {phase 2: waits for phase 1 off} 460 640 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2b_1.sym} 260 700 0 0 {name=xoff1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 680 0 0 {name=l90 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 200 720 0 0 {name=l91 sig_type=std_logic lab=samp_off}
C {lab_pin.sym} 320 700 0 1 {name=l92 sig_type=std_logic lab=ph1_off}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 520 700 0 0 {name=xdly3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 700 0 0 {name=l94 sig_type=std_logic lab=ph1_off}
C {lab_pin.sym} 560 700 0 1 {name=l95 sig_type=std_logic lab=ph1_off_d}
T {non-overlap gap} 480 745 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_4.sym} 780 700 0 0 {name=xreq2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 680 0 0 {name=l98 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 720 720 0 0 {name=l99 sig_type=std_logic lab=ph1_off_d}
C {lab_pin.sym} 840 700 0 1 {name=l100 sig_type=std_logic lab=ph2_on}
C {sky130_stdcells/clkinv_4.sym} 1560 700 0 0 {name=xp2a VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 700 0 0 {name=l102 sig_type=std_logic lab=ph2_on}
C {lab_pin.sym} 1600 700 0 1 {name=l103 sig_type=std_logic lab=ph2_n}
C {sky130_stdcells/clkinv_16.sym} 1820 700 0 0 {name=xp2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 700 0 0 {name=l105 sig_type=std_logic lab=ph2_n}
C {lab_pin.sym} 1860 700 0 1 {name=l106 sig_type=std_logic lab=PH2}
T {eight switch gates} 1780 745 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 1820 840 0 0 {name=xp2b VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 840 0 0 {name=l109 sig_type=std_logic lab=ph2_on}
C {lab_pin.sym} 1860 840 0 1 {name=l110 sig_type=std_logic lab=PH2B}
T {eight switch gates} 1780 885 0 0 0.2 0.2 {}
T {selector decode, SEL[1:0]} -40 1060 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 0 1120 0 0 {name=xseli VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1100 0 0 {name=l114 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} -60 1140 0 0 {name=l115 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 60 1120 0 1 {name=l116 sig_type=std_logic lab=seli}
T {one sampling phase} -40 1165 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2b_1.sym} 520 1120 0 0 {name=xselz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1100 0 0 {name=l124 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 460 1140 0 0 {name=l125 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 580 1120 0 1 {name=l126 sig_type=std_logic lab=selz}
T {one sampling phase} 480 1165 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2b_1.sym} 1040 1120 0 0 {name=xselp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 1100 0 0 {name=l134 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 980 1140 0 0 {name=l135 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1100 1120 0 1 {name=l136 sig_type=std_logic lab=selp}
T {one sampling phase} 1000 1165 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1560 1120 0 0 {name=xselm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 1100 0 0 {name=l144 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1500 1140 0 0 {name=l145 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1620 1120 0 1 {name=l146 sig_type=std_logic lab=selm}
T {one sampling phase} 1520 1165 0 0 0.2 0.2 {}
T {every sampling gate off} 0 820 0 0 0.2 0.2 {}
C {sky130_stdcells/and4_1.sym} 60 920 0 0 {name=xsoff VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 860 0 0 {name=l301 sig_type=std_logic lab=PH1IB}
C {lab_pin.sym} 0 900 0 0 {name=l302 sig_type=std_logic lab=PH1ZB}
C {lab_pin.sym} 0 940 0 0 {name=l303 sig_type=std_logic lab=PH1PB}
C {lab_pin.sym} 0 980 0 0 {name=l304 sig_type=std_logic lab=PH1MB}
C {lab_pin.sym} 120 920 0 1 {name=l305 sig_type=std_logic lab=samp_off}
T {The complements rise last, and PH1B rises a stage before PH1 falls,
so PH1 and these four stand for every switch of the track phase.} 0 1000 0 0 0.2 0.2 {}
T {sampling phases, PH1 and the select} 2200 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_4.sym} 2260 0 0 0 {name=xgi VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 -20 0 0 {name=l306 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 2200 20 0 0 {name=l307 sig_type=std_logic lab=seli}
C {lab_pin.sym} 2320 0 0 1 {name=l308 sig_type=std_logic lab=ph1i_n}
C {sky130_stdcells/clkinv_8.sym} 2520 0 0 0 {name=xti VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 0 0 0 {name=l309 sig_type=std_logic lab=ph1i_n}
C {lab_pin.sym} 2560 0 0 1 {name=l310 sig_type=std_logic lab=PH1I}
C {sky130_stdcells/clkinv_4.sym} 2520 100 0 0 {name=xbi VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 100 0 0 {name=l311 sig_type=std_logic lab=ph1i_n}
C {lab_pin.sym} 2560 100 0 1 {name=l312 sig_type=std_logic lab=ph1i_d}
C {sky130_stdcells/clkinv_16.sym} 2780 100 0 0 {name=xci VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2740 100 0 0 {name=l313 sig_type=std_logic lab=ph1i_d}
C {lab_pin.sym} 2820 100 0 1 {name=l314 sig_type=std_logic lab=PH1IB}
T {four input gates} 2480 145 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2260 280 0 0 {name=xgz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 260 0 0 {name=l317 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 2200 300 0 0 {name=l318 sig_type=std_logic lab=selz}
C {lab_pin.sym} 2320 280 0 1 {name=l319 sig_type=std_logic lab=ph1z_n}
C {sky130_stdcells/clkinv_1.sym} 2520 280 0 0 {name=xtz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 280 0 0 {name=l320 sig_type=std_logic lab=ph1z_n}
C {lab_pin.sym} 2560 280 0 1 {name=l321 sig_type=std_logic lab=PH1Z}
C {sky130_stdcells/clkinv_1.sym} 2520 380 0 0 {name=xbz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 380 0 0 {name=l322 sig_type=std_logic lab=ph1z_n}
C {lab_pin.sym} 2560 380 0 1 {name=l323 sig_type=std_logic lab=ph1z_d}
C {sky130_stdcells/clkinv_1.sym} 2780 380 0 0 {name=xcz VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2740 380 0 0 {name=l324 sig_type=std_logic lab=ph1z_d}
C {lab_pin.sym} 2820 380 0 1 {name=l325 sig_type=std_logic lab=PH1ZB}
T {four small zero-level gates} 2480 425 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2260 560 0 0 {name=xgp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 540 0 0 {name=l326 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 2200 580 0 0 {name=l327 sig_type=std_logic lab=selp}
C {lab_pin.sym} 2320 560 0 1 {name=l328 sig_type=std_logic lab=ph1p_n}
C {sky130_stdcells/clkinv_1.sym} 2520 560 0 0 {name=xtp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 560 0 0 {name=l329 sig_type=std_logic lab=ph1p_n}
C {lab_pin.sym} 2560 560 0 1 {name=l330 sig_type=std_logic lab=PH1P}
C {sky130_stdcells/clkinv_1.sym} 2520 660 0 0 {name=xbp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 660 0 0 {name=l331 sig_type=std_logic lab=ph1p_n}
C {lab_pin.sym} 2560 660 0 1 {name=l332 sig_type=std_logic lab=ph1p_d}
C {sky130_stdcells/clkinv_1.sym} 2780 660 0 0 {name=xcp VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2740 660 0 0 {name=l333 sig_type=std_logic lab=ph1p_d}
C {lab_pin.sym} 2820 660 0 1 {name=l334 sig_type=std_logic lab=PH1PB}
T {four small positive-step gates} 2480 705 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2260 840 0 0 {name=xgm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2200 820 0 0 {name=l335 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 2200 860 0 0 {name=l336 sig_type=std_logic lab=selm}
C {lab_pin.sym} 2320 840 0 1 {name=l337 sig_type=std_logic lab=ph1m_n}
C {sky130_stdcells/clkinv_1.sym} 2520 840 0 0 {name=xtm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 840 0 0 {name=l338 sig_type=std_logic lab=ph1m_n}
C {lab_pin.sym} 2560 840 0 1 {name=l339 sig_type=std_logic lab=PH1M}
C {sky130_stdcells/clkinv_1.sym} 2520 940 0 0 {name=xbm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2480 940 0 0 {name=l340 sig_type=std_logic lab=ph1m_n}
C {lab_pin.sym} 2560 940 0 1 {name=l341 sig_type=std_logic lab=ph1m_d}
C {sky130_stdcells/clkinv_1.sym} 2780 940 0 0 {name=xcm VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2740 940 0 0 {name=l342 sig_type=std_logic lab=ph1m_d}
C {lab_pin.sym} 2820 940 0 1 {name=l343 sig_type=std_logic lab=PH1MB}
T {four small negative-step gates} 2480 985 0 0 0.2 0.2 {}
T {0.52 mm of PMOS gate on PH1IB} 2740 145 0 0 0.2 0.2 {}
T {wire loads} -40 1340 0 0 0.3 0.3 {}
C {capa.sym} 0 1400 0 0 {name=cw_clk m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1370 0 0 {name=l155 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 1430 0 0 {name=l156 sig_type=std_logic lab=VSSD}
C {capa.sym} 70 1400 0 0 {name=cw_sel0 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 70 1370 0 0 {name=l158 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 70 1430 0 0 {name=l159 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 1400 0 0 {name=cw_sel1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 140 1370 0 0 {name=l161 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 140 1430 0 0 {name=l162 sig_type=std_logic lab=VSSD}
C {capa.sym} 210 1400 0 0 {name=cw_holdx m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 210 1370 0 0 {name=l164 sig_type=std_logic lab=HOLDX}
C {lab_pin.sym} 210 1430 0 0 {name=l165 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 1400 0 0 {name=cw_ph1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 1370 0 0 {name=l167 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 280 1430 0 0 {name=l168 sig_type=std_logic lab=VSSD}
C {capa.sym} 350 1400 0 0 {name=cw_ph1b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 350 1370 0 0 {name=l170 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 350 1430 0 0 {name=l171 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 1400 0 0 {name=cw_ph1e m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 420 1370 0 0 {name=l173 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 420 1430 0 0 {name=l174 sig_type=std_logic lab=VSSD}
C {capa.sym} 490 1400 0 0 {name=cw_ph1eb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 490 1370 0 0 {name=l176 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 490 1430 0 0 {name=l177 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 1400 0 0 {name=cw_ph2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 560 1370 0 0 {name=l179 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 560 1430 0 0 {name=l180 sig_type=std_logic lab=VSSD}
C {capa.sym} 630 1400 0 0 {name=cw_ph2b m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 630 1370 0 0 {name=l182 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 630 1430 0 0 {name=l183 sig_type=std_logic lab=VSSD}
C {capa.sym} 700 1400 0 0 {name=cw_cmpck m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 700 1370 0 0 {name=l185 sig_type=std_logic lab=CMPCK}
C {lab_pin.sym} 700 1430 0 0 {name=l186 sig_type=std_logic lab=VSSD}
C {capa.sym} 770 1400 0 0 {name=cw_ph1i m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 770 1370 0 0 {name=l188 sig_type=std_logic lab=PH1I}
C {lab_pin.sym} 770 1430 0 0 {name=l189 sig_type=std_logic lab=VSSD}
C {capa.sym} 0 1500 0 0 {name=cw_ph1ib m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1470 0 0 {name=l191 sig_type=std_logic lab=PH1IB}
C {lab_pin.sym} 0 1530 0 0 {name=l192 sig_type=std_logic lab=VSSD}
C {capa.sym} 70 1500 0 0 {name=cw_ph1z m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 70 1470 0 0 {name=l194 sig_type=std_logic lab=PH1Z}
C {lab_pin.sym} 70 1530 0 0 {name=l195 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 1500 0 0 {name=cw_ph1zb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 140 1470 0 0 {name=l197 sig_type=std_logic lab=PH1ZB}
C {lab_pin.sym} 140 1530 0 0 {name=l198 sig_type=std_logic lab=VSSD}
C {capa.sym} 210 1500 0 0 {name=cw_ph1p m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 210 1470 0 0 {name=l200 sig_type=std_logic lab=PH1P}
C {lab_pin.sym} 210 1530 0 0 {name=l201 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 1500 0 0 {name=cw_ph1pb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 1470 0 0 {name=l203 sig_type=std_logic lab=PH1PB}
C {lab_pin.sym} 280 1530 0 0 {name=l204 sig_type=std_logic lab=VSSD}
C {capa.sym} 350 1500 0 0 {name=cw_ph1m m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 350 1470 0 0 {name=l206 sig_type=std_logic lab=PH1M}
C {lab_pin.sym} 350 1530 0 0 {name=l207 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 1500 0 0 {name=cw_ph1mb m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 420 1470 0 0 {name=l209 sig_type=std_logic lab=PH1MB}
C {lab_pin.sym} 420 1530 0 0 {name=l210 sig_type=std_logic lab=VSSD}
C {capa.sym} 490 1500 0 0 {name=cw_track m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 490 1470 0 0 {name=l212 sig_type=std_logic lab=track}
C {lab_pin.sym} 490 1530 0 0 {name=l213 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 1500 0 0 {name=cw_track_b m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 1470 0 0 {name=l215 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 560 1530 0 0 {name=l216 sig_type=std_logic lab=VSSD}
C {capa.sym} 630 1500 0 0 {name=cw_ph2_off m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 630 1470 0 0 {name=l218 sig_type=std_logic lab=ph2_off}
C {lab_pin.sym} 630 1530 0 0 {name=l219 sig_type=std_logic lab=VSSD}
C {capa.sym} 700 1500 0 0 {name=cw_ph2_off_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 1470 0 0 {name=l221 sig_type=std_logic lab=ph2_off_d}
C {lab_pin.sym} 700 1530 0 0 {name=l222 sig_type=std_logic lab=VSSD}
C {capa.sym} 770 1500 0 0 {name=cw_ph1_early m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 770 1470 0 0 {name=l224 sig_type=std_logic lab=ph1_early}
C {lab_pin.sym} 770 1530 0 0 {name=l225 sig_type=std_logic lab=VSSD}
C {capa.sym} 0 1600 0 0 {name=cw_ph1e_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 1570 0 0 {name=l227 sig_type=std_logic lab=ph1e_n}
C {lab_pin.sym} 0 1630 0 0 {name=l228 sig_type=std_logic lab=VSSD}
C {capa.sym} 70 1600 0 0 {name=cw_track_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 70 1570 0 0 {name=l230 sig_type=std_logic lab=track_d}
C {lab_pin.sym} 70 1630 0 0 {name=l231 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 1600 0 0 {name=cw_track_late m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 140 1570 0 0 {name=l233 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 140 1630 0 0 {name=l234 sig_type=std_logic lab=VSSD}
C {capa.sym} 210 1600 0 0 {name=cw_ph1_on m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 210 1570 0 0 {name=l236 sig_type=std_logic lab=ph1_on}
C {lab_pin.sym} 210 1630 0 0 {name=l237 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 1600 0 0 {name=cw_ph1_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 1570 0 0 {name=l239 sig_type=std_logic lab=ph1_n}
C {lab_pin.sym} 280 1630 0 0 {name=l240 sig_type=std_logic lab=VSSD}
C {capa.sym} 350 1600 0 0 {name=cw_ph1_off m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 1570 0 0 {name=l242 sig_type=std_logic lab=ph1_off}
C {lab_pin.sym} 350 1630 0 0 {name=l243 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 1600 0 0 {name=cw_ph1_off_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 1570 0 0 {name=l245 sig_type=std_logic lab=ph1_off_d}
C {lab_pin.sym} 420 1630 0 0 {name=l246 sig_type=std_logic lab=VSSD}
C {capa.sym} 490 1600 0 0 {name=cw_ph2_on m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 490 1570 0 0 {name=l248 sig_type=std_logic lab=ph2_on}
C {lab_pin.sym} 490 1630 0 0 {name=l249 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 1600 0 0 {name=cw_ph2_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 1570 0 0 {name=l251 sig_type=std_logic lab=ph2_n}
C {lab_pin.sym} 560 1630 0 0 {name=l252 sig_type=std_logic lab=VSSD}
C {capa.sym} 630 1600 0 0 {name=cw_seli m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 630 1570 0 0 {name=l344 sig_type=std_logic lab=seli}
C {lab_pin.sym} 630 1630 0 0 {name=l345 sig_type=std_logic lab=VSSD}
C {capa.sym} 700 1600 0 0 {name=cw_selz m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 1570 0 0 {name=l346 sig_type=std_logic lab=selz}
C {lab_pin.sym} 700 1630 0 0 {name=l347 sig_type=std_logic lab=VSSD}
C {capa.sym} 770 1600 0 0 {name=cw_selp m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 770 1570 0 0 {name=l348 sig_type=std_logic lab=selp}
C {lab_pin.sym} 770 1630 0 0 {name=l349 sig_type=std_logic lab=VSSD}
C {capa.sym} 0 1700 0 0 {name=cw_selm m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 1670 0 0 {name=l350 sig_type=std_logic lab=selm}
C {lab_pin.sym} 0 1730 0 0 {name=l351 sig_type=std_logic lab=VSSD}
C {capa.sym} 70 1700 0 0 {name=cw_ph1i_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 70 1670 0 0 {name=l352 sig_type=std_logic lab=ph1i_n}
C {lab_pin.sym} 70 1730 0 0 {name=l353 sig_type=std_logic lab=VSSD}
C {capa.sym} 140 1700 0 0 {name=cw_ph1i_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 140 1670 0 0 {name=l354 sig_type=std_logic lab=ph1i_d}
C {lab_pin.sym} 140 1730 0 0 {name=l355 sig_type=std_logic lab=VSSD}
C {capa.sym} 210 1700 0 0 {name=cw_ph1z_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 210 1670 0 0 {name=l356 sig_type=std_logic lab=ph1z_n}
C {lab_pin.sym} 210 1730 0 0 {name=l357 sig_type=std_logic lab=VSSD}
C {capa.sym} 280 1700 0 0 {name=cw_ph1z_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 1670 0 0 {name=l358 sig_type=std_logic lab=ph1z_d}
C {lab_pin.sym} 280 1730 0 0 {name=l359 sig_type=std_logic lab=VSSD}
C {capa.sym} 350 1700 0 0 {name=cw_ph1p_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 1670 0 0 {name=l360 sig_type=std_logic lab=ph1p_n}
C {lab_pin.sym} 350 1730 0 0 {name=l361 sig_type=std_logic lab=VSSD}
C {capa.sym} 420 1700 0 0 {name=cw_ph1p_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 1670 0 0 {name=l362 sig_type=std_logic lab=ph1p_d}
C {lab_pin.sym} 420 1730 0 0 {name=l363 sig_type=std_logic lab=VSSD}
C {capa.sym} 490 1700 0 0 {name=cw_ph1m_n m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 490 1670 0 0 {name=l364 sig_type=std_logic lab=ph1m_n}
C {lab_pin.sym} 490 1730 0 0 {name=l365 sig_type=std_logic lab=VSSD}
C {capa.sym} 560 1700 0 0 {name=cw_ph1m_d m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 1670 0 0 {name=l366 sig_type=std_logic lab=ph1m_d}
C {lab_pin.sym} 560 1730 0 0 {name=l367 sig_type=std_logic lab=VSSD}
C {capa.sym} 630 1700 0 0 {name=cw_samp_off m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 630 1670 0 0 {name=l368 sig_type=std_logic lab=samp_off}
C {lab_pin.sym} 630 1730 0 0 {name=l369 sig_type=std_logic lab=VSSD}
