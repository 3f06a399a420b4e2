* ==============================================================================
* keen_hold.spice -- gain-of-two fully differential sample-and-hold
* ==============================================================================

.include ota_gb.spice
.include seq_io.spice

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
+       seli selib selz selzb selp selpb selm selmb clkgen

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
* Test-input selector
* ------------------------------------------------------------------------------

xselip  INP  samp seli selib VDDA VSSA tgsw
xselzp  VCM  samp selz selzb VDDA VSSA tgsw
xselpp  VQP  samp selp selpb VDDA VSSA tgsw
xselmp  VQN  samp selm selmb VDDA VSSA tgsw

xselin  INN  samn seli selib VDDA VSSA tgsw
xselzn  VCM  samn selz selzb VDDA VSSA tgsw
xselpn  VQN  samn selp selpb VDDA VSSA tgsw
xselmn  VQP  samn selm selmb VDDA VSSA tgsw

* ------------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------------

* bottom plates track the input
xtrsp   samp csbp ph1 ph1b VDDA VSSA tgsw
xtrfp   samp cfbp ph1 ph1b VDDA VSSA tgsw
xtrsn   samn csbn ph1 ph1b VDDA VSSA tgsw
xtrfn   samn cfbn ph1 ph1b VDDA VSSA tgsw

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

* output reset in track
xrst    OUTP OUTN ph1 ph1b VDDA VSSA tgsw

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

* ------------------------------------------------------------------------------
* Test comparators
* ------------------------------------------------------------------------------

xcmphi  OUTP OUTN VQP VQN cmpck cmph cmphb VDDA VSSA cmp
xcmplo  OUTP OUTN VQN VQP cmpck cmpl cmplb VDDA VSSA cmp

.ends stage
