* ==============================================================================
* keen_hold.spice -- gain-of-two fully differential sample-and-hold
* ==============================================================================

.include ota_gb.spice
.include seq_io.spice
.include bootck.spice

.subckt keen_hold VDDA VSSA VDDD VSSD INP INN OUTP OUTN VCM VQP VQN IBIAS
+                 CLK TEST RST_N SOUT DONE PASS

xstage  VDDA VSSA VDDD VSSD INP INN OUTP OUTN VCM VQP VQN IBIAS CLK
+       sel0 sel1 holdx cmph cmpl sump sumn cmc vbt vbn vbp vcn vcp stage

* The P half samples onto sump, which drives the inverting input, so the loop
* through Cf is negative and each output is 2 Vin - VCM.
xota    VDDA VSSA sumn sump OUTP OUTN cmc vbt vbn vbp vcn vcp ota_gb

xseq    VDDD VSSD CLK RST_N TEST cmph cmpl sel0 sel1 holdx SOUT DONE PASS seq_io

.ends keen_hold

* ==============================================================================
* Stage around the amplifier
* ==============================================================================

.subckt stage VDDA VSSA VDDD VSSD INP INN OUTP OUTN VCM VQP VQN IBIAS CLK
+             sel0 sel1 holdx cmph cmpl sump sumn cmc vbt vbn vbp vcn vcp

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------

xbias   VDDA VSSA IBIAS vbt vbn vbp vcn vcp vbcm vcmi bias

xclk    VDDD VSSD CLK sel0 sel1 holdx ph1 ph1b ph1e ph1eb ph2 ph2b cmpck
+       ph1i ph1ib ph1z ph1zb ph1p ph1pb ph1m ph1mb clkgen

* ------------------------------------------------------------------------------
* Reference tap decoupling
* ------------------------------------------------------------------------------

* The taps come from a 1 kohm ladder. About 1.8 pF on each holds the kick of a
* 0.6 pF sampling load to a quarter of the step, which the ladder restores with
* a 2.4 ns time constant, well inside the 25 ns track phase.
xdcm    VCM VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdqp    VQP VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdqn    VQN VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* ------------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------------

* Each source has its own bottom-plate gates, driven by PH1 and its select, so
* the signal passes a single switch. The signal takes a bootstrapped switch
* per side, whose gate sits one supply above the input, and the reference
* levels take small transmission gates to keep their load off the hold
* network.
xbck    VDDD VDDA VSSA ph1i bck bckb bootck
xbsp    INP  csbp cfbp bck bckb VDDA VSSA bootsw
xbsn    INN  csbn cfbn bck bckb VDDA VSSA bootsw

* zero level
xzrsp   VCM  csbp ph1z ph1zb VDDA VSSA tgsw_level
xzrfp   VCM  cfbp ph1z ph1zb VDDA VSSA tgsw_level
xzrsn   VCM  csbn ph1z ph1zb VDDA VSSA tgsw_level
xzrfn   VCM  cfbn ph1z ph1zb VDDA VSSA tgsw_level

* positive step
xpssp   VQP  csbp ph1p ph1pb VDDA VSSA tgsw_level
xpsfp   VQP  cfbp ph1p ph1pb VDDA VSSA tgsw_level
xpssn   VQN  csbn ph1p ph1pb VDDA VSSA tgsw_level
xpsfn   VQN  cfbn ph1p ph1pb VDDA VSSA tgsw_level

* negative step
xngsp   VQN  csbp ph1m ph1mb VDDA VSSA tgsw_level
xngfp   VQN  cfbp ph1m ph1mb VDDA VSSA tgsw_level
xngsn   VQP  csbn ph1m ph1mb VDDA VSSA tgsw_level
xngfn   VQP  cfbn ph1m ph1mb VDDA VSSA tgsw_level

* top plates open first
xtopp   sump vcmi ph1e ph1eb VDDA VSSA tgsw
xtopn   sumn vcmi ph1e ph1eb VDDA VSSA tgsw

* Cs and Cf, 0.3 pF each; the metal-3 plate faces the driven side
xcsp    sump csbp sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xcfp    sump cfbp sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xcsn    sumn csbn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xcfn    sumn cfbn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1

* hold: Cs to VCM, Cf around the OTA
xhlsp   csbp VCM  ph2 ph2b VDDA VSSA tgsw
xhlfp   cfbp OUTP ph2 ph2b VDDA VSSA tgsw
xhlsn   csbn VCM  ph2 ph2b VDDA VSSA tgsw
xhlfn   cfbn OUTN ph2 ph2b VDDA VSSA tgsw

* Output reset whenever PH2 is low. It stays on through the non-overlap gaps
* because the open-loop OTA otherwise slews its output up to 0.18 V away from
* the coming step while the top plates float, which costs the hold about
* 0.5 ns at ss_n40.
xrst    OUTP OUTN ph2b ph2 VDDA VSSA tgsw

* ------------------------------------------------------------------------------
* Output noise capacitor
* ------------------------------------------------------------------------------

* The differential capacitor narrows the hold-phase noise bandwidth. Across the
* outputs it counts twice for the differential signal and leaves the common-mode
* loop alone.
xcnoise OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1 m=1

* ------------------------------------------------------------------------------
* Common-mode feedback and route loads to the amplifier
* ------------------------------------------------------------------------------

xcmfb   OUTP OUTN VCM vbcm cmc ph1 ph1b ph2 ph2b VDDA VSSA cmfb

* The amplifier is drawn apart from this network, so its wires are estimated
croutsp sump VSSA 5f
croutsn sumn VSSA 5f
croutp  OUTP VSSA 10f
croutn  OUTN VSSA 10f
croutcm cmc  VSSA 10f
croutck bck  VSSA 5f
croutkb bckb VSSA 5f

* ------------------------------------------------------------------------------
* Test comparators
* ------------------------------------------------------------------------------

* CMPCK is shifted into VDDA, where the comparators' reset devices have their
* sources, so they are fully off in evaluation whichever supply is higher.
xlsck   cmpck VDDD VSSA VDDA VDDA cmpcka sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4

xcmphi  OUTP OUTN VQP VQN cmpcka cmph cmphb VDDA VSSA cmp
xcmplo  OUTP OUTN VQN VQP cmpcka cmpl cmplb VDDA VSSA cmp

.ends stage
