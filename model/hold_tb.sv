// =============================================================================
// hold_tb.sv -- stimulus player and recorder around hold_model
// =============================================================================

`timescale 1ps / 1ps

module hold_tb;

  logic       CLK = 0, HOLDX = 0;
  logic [1:0] SEL = 0;
  real        VIN = 0.0, VQ = 0.0, VOUT;

  hold_model dut (.CLK, .SEL, .HOLDX, .VIN, .VQ, .VOUT);

  // ---------------------------------------------------------------------------
  // Stimulus: "time_ns clk sel holdx vin vq" per line, held until the next
  // ---------------------------------------------------------------------------

  string  stimulus, wave, held, line;
  integer source, wave_file = 0, held_file = 0, fields, number = 0, clk_in, sel_in, holdx_in;
  real    time_ns, vin_in, vq_in, last_ns = 0.0, wave_ps = 100.0, end_ns = 0.0;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "hold_tb: no +stimulus=FILE given");
    source = $fopen(stimulus, "r");
    if (source == 0)
      $fatal(1, "hold_tb: cannot open %s", stimulus);
    if ($value$plusargs("wave=%s", wave)) begin
      wave_file = $fopen(wave, "w");
      if (wave_file == 0) $fatal(1, "hold_tb: cannot write %s", wave);
      $fdisplay(wave_file, " time vout ph2");
    end
    if ($value$plusargs("held=%s", held)) begin
      held_file = $fopen(held, "w");
      if (held_file == 0) $fatal(1, "hold_tb: cannot write %s", held);
      $fdisplay(held_file, " time vout");
    end
    void'($value$plusargs("wave_ps=%f", wave_ps));

    while ($fgets(line, source)) begin
      number++;
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%f %d %d %d %f %f", time_ns, clk_in, sel_in, holdx_in, vin_in, vq_in);
      if (fields != 6 || time_ns < last_ns)
        $fatal(1, "hold_tb: %s:%0d: expected six fields at a rising time", stimulus, number);
      #((time_ns - last_ns) * 1000.0);
      last_ns = time_ns;

      // read the held output before a rising clock ends the hold
      if (held_file != 0 && clk_in == 1 && CLK == 0)
        $fdisplay(held_file, " %.6e %.9e", $realtime * 1e-12, VOUT);
      CLK   = clk_in[0];
      SEL   = sel_in[1:0];
      HOLDX = holdx_in[0];
      VIN   = vin_in;
      VQ    = vq_in;
    end
    $fclose(source);
    if (number == 0) $fatal(1, "hold_tb: %s is empty", stimulus);
    end_ns = last_ns;
    #(1000.0);
    if (held_file != 0) $fclose(held_file);
    if (wave_file != 0) $fclose(wave_file);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Waveform at a fixed step
  // ---------------------------------------------------------------------------

  initial begin
    #1;
    if (wave_file != 0)
      forever begin
        $fdisplay(wave_file, " %.6e %.9e %0d", $realtime * 1e-12, VOUT, dut.hold);
        #(wave_ps);
      end
  end

endmodule
