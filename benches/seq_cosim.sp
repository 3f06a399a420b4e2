seq_cosim -- self-test sequencer through d_cosim with a fixed comparator answer
* ==============================================================================
* seq_cosim.sp -- sequencer co-simulation with a passing stage
* ==============================================================================

.include ../spice/seq_io.spice

* ------------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------------

vvddd vddd 0 {vddd}

vclk  clk_s  0 pulse(0 {vddd} 10n 0.3n 0.3n 24.7n 50n)
rclk  clk_s  clk 100

vrst  rst_s  0 pwl(0 0 30n 0 30.3n {vddd})
rrst  rst_s  rst_n 100

vtest test_s 0 pwl(0 0 100n 0 100.3n {vddd})
rtest test_s test 100

* Answers of a passing stage, each 1.5 ns after the comparator clock edges at
* 260, 360 and 460 ns. The start value (1, 0) can never come from a stage.
vcmph cmph_s 0 pwl(0 {vddd} 261.5n {vddd} 261.8n 0 361.5n 0 361.8n {vddd}
+                  461.5n {vddd} 461.8n 0)
rcmph cmph_s cmph 100
vcmpl cmpl_s 0 pwl(0 0 261.5n 0 261.8n {vddd} 461.5n {vddd} 461.8n 0)
rcmpl cmpl_s cmpl 100

* ------------------------------------------------------------------------------
* Sequencer and loads
* ------------------------------------------------------------------------------

xseq vddd 0 clk rst_n test cmph cmpl sel0 sel1 holdx sout done pass seq_io

xcsel0  sel0  0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xcsel1  sel1  0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xcholdx holdx 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xcsout  sout  0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xcdone  done  0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xcpass  pass  0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.save v(vddd) v(clk) v(test) v(sout) v(done) v(pass) v(sel0) v(sel1) v(holdx)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
tran 0.1n 1000n

meas tran supply find v(vddd) at=1n
let threshold = 0.5*supply
meas tran test_rise when v(test)=$&threshold rise=1
meas tran done_rise when v(done)=$&threshold rise=1

* Clock edges after TEST, up to and including the one that raised DONE. A
* failed measure keeps its old value, so each one is preset and checked.
let valid = 1
let edges = vector(40)
let count = 0
let index = 1
while index <= 20
  let edge = -100
  meas tran edge when v(clk)=$&threshold rise=$&index
  if (edge gt test_rise) and (edge lt done_rise)
    let edges[count] = edge
    let count = count + 1
  end
  if edge lt -50
    let valid = 0
  end
  let index = index + 1
end

* Result word from SOUT, one bit per clock from the tenth edge, mid-period
let word = 0
let bit = 9
while bit <= 15
  let sample_time = edges[bit] + 25n
  let level = -100
  meas tran level find v(sout) at=$&sample_time
  if level lt -50
    let valid = 0
  end
  let word = 2*word + (level gt threshold)
  let bit = bit + 1
end

* Stage select in the middle of each step, zero (01), positive (10),
* negative (11) and normal (00)
let sel_code = 0
foreach step_time 210n 310n 410n 510n
  let high_bit = -100
  let low_bit = -100
  meas tran high_bit find v(sel1) at=$step_time
  meas tran low_bit find v(sel0) at=$step_time
  if (high_bit lt -50) or (low_bit lt -50)
    let valid = 0
  end
  let sel_code = 4*sel_code + 2*(high_bit gt threshold) + (low_bit gt threshold)
end
let sel_ok = sel_code eq 108

* HOLDX first rises on the falling clock edge at 235 ns
meas tran holdx_delay trig v(clk) val=$&threshold fall=5 targ v(holdx) val=$&threshold rise=1
let holdx_delay_ns = holdx_delay*1e9

let pass_time = done_rise + 5n
meas tran pass_level find v(pass) at=$&pass_time
let pass = (pass_level gt threshold) and (word eq 57)

if valid
  echo "clocks = $&count"
  echo "word = $&word"
  echo "pass = $&pass"
  echo "sel_ok = $&sel_ok"
  echo "holdx_delay_ns = $&holdx_delay_ns"
end
.endc

.end
