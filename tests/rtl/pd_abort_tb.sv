// Power-down abort test of the control

`timescale 1ns / 1ps

module pd_abort_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic d_hi = 1'b0;
  logic d_lo = 1'b0;
  logic samp, lvl, bank, sela_p, sela_m, selb_p, selb_m, cclk, valid;
  logic [9:0] data;
  real vin;
  real residue;
  integer clock;
  integer passed = 0;
  integer failed = 0;
  integer stray_valid = 0;

  solace_ctrl control (.*);

  logic clock_on = 1'b1;
  integer valid_count;
  integer unknown_outputs = 0;

  always #41.667 if (clock_on) clk = ~clk;

  // Behavioural stage: ideal comparators and residue updates in the control's timing
  always @(posedge cclk) begin
    d_hi = residue > 0.2;
    d_lo = residue > -0.2;
  end

  always @(posedge clk) begin
    #5;
    if (samp) residue = vin;
    else if (!lvl && bank) residue = 2.0 * residue - (sela_p ? 0.8 : (sela_m ? -0.8 : 0.0));
    else if (!lvl) residue = 2.0 * residue - (selb_p ? 0.8 : (selb_m ? -0.8 : 0.0));
  end

  // Count every valid that is not the answer to a start after release
  always @(posedge valid) if (pd) stray_valid = stray_valid + 1;
  always @(posedge valid) valid_count = valid_count + 1;

  // Stop a run that hangs waiting for valid
  initial begin
    #1_000_000;
    $display("pd_abort: timed out, %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

  initial begin
    vin = 0.3 + 1e-4;
    #100 rst_n = 1'b1;

    // Raise pd at each clock of a conversion, release, start 1 us later
    for (clock = 0; clock < 24; clock = clock + 1) begin
      @(negedge clk) start = 1'b1;
      repeat (24 + clock) @(posedge clk);
      #10 pd = 1'b1;
      start = 1'b0;
      repeat (5) @(posedge clk);
      #10 pd = 1'b0;
      repeat (12) @(posedge clk);
      if (valid) stray_valid = stray_valid + 1;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(posedge valid);
      #1;
      if (data === 10'd704) begin
        passed = passed + 1;
      end else begin
        failed = failed + 1;
        $display("pd_abort: pd at clock %0d gave code %0d, expected 704", clock, data);
      end
      repeat (30) @(posedge clk);
    end

    // Stop the clock with pd in the low phase of clock 4, release both 5 us later, and start
    // a new conversion of -0.5 V 1 us after that
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    @(negedge clk) start = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    #10 pd = 1'b1;
    clock_on = 1'b0;
    valid_count = 0;
    #100;
    if ($isunknown({samp, lvl, bank, sela_p, sela_m, selb_p, selb_m, cclk, valid, data}))
      unknown_outputs = unknown_outputs + 1;
    if ({samp, lvl, bank, sela_p, sela_m, selb_p, selb_m, cclk, valid} !== 9'b100000000) begin
      failed = failed + 1;
      $display("pd_abort: outputs not in their power-down state with the clock stopped");
    end
    #4900 pd = 1'b0;
    clock_on = 1'b1;
    #1000 vin = -0.5 + 1e-4;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (60) @(posedge clk);
    if (valid_count == 1 && data === 10'd192) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("pd_abort: clock stopped with pd gave %0d valid pulses and code %0d, expected one and 192",
               valid_count, data);
    end
    if (unknown_outputs != 0) begin
      failed = failed + 1;
      $display("pd_abort: unknown outputs with the clock stopped in power-down");
    end

    if (stray_valid != 0) begin
      failed = failed + 1;
      $display("pd_abort: %0d valid pulses outside a conversion", stray_valid);
    end
    $display("pd_abort: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
