* ==============================================================================
* seq_io.spice -- self-test sequencer, co-simulated RTL with output buffers
* ==============================================================================

.subckt seq_io VDDD VSSD CLK RST_N TEST CMPH CMPL SEL0 SEL1 HOLDX SOUT DONE PASS

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

* A single threshold at mid-supply keeps the unknown state off the clock, which
* Icarus would otherwise take as two rising edges.
ain [CLK RST_N TEST CMPH CMPL] [clk_d rst_n_d test_d cmph_d cmpl_d] seq_in
.model seq_in adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd}
+                         rise_delay=50p fall_delay=50p)

* ------------------------------------------------------------------------------
* Sequencer RTL
* ------------------------------------------------------------------------------

* Port order follows the module, SEL most significant bit first. The delay
* stands in for the clock-to-output time of the flip-flops.
aseq [clk_d rst_n_d test_d cmph_d cmpl_d]
+    [sel1_d sel0_d holdx_d sout_d done_d pass_d] seq_rtl
.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
+                       delay=300p)

* ------------------------------------------------------------------------------
* Output bridges and buffers
* ------------------------------------------------------------------------------

aout [sel1_d sel0_d holdx_d sout_d done_d pass_d]
+    [sel1_a sel0_a holdx_a sout_a done_a pass_a] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd}
+                          t_rise=100p t_fall=100p)

xsel0  sel0_a  VSSD VSSD VDDD VDDD SEL0  sky130_fd_sc_hd__buf_2
xsel1  sel1_a  VSSD VSSD VDDD VDDD SEL1  sky130_fd_sc_hd__buf_2
xholdx holdx_a VSSD VSSD VDDD VDDD HOLDX sky130_fd_sc_hd__buf_2
xsout  sout_a  VSSD VSSD VDDD VDDD SOUT  sky130_fd_sc_hd__buf_2
xdone  done_a  VSSD VSSD VDDD VDDD DONE  sky130_fd_sc_hd__buf_2
xpass  pass_a  VSSD VSSD VDDD VDDD PASS  sky130_fd_sc_hd__buf_2

.ends seq_io
