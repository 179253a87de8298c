// Decision sum read through the d_cosim wrapper

`timescale 1ns / 1ps

module cosim_sum_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic d_hi = 1'b0;
  logic d_lo = 1'b0;
  logic [31:0] out;
  real vin;
  real residue;
  real fine;
  real expected;
  integer sum;
  integer code;
  integer index;
  integer passed = 0;
  integer failed = 0;
  real inputs [0:7] = '{-0.7797, -0.5797, -0.2016, -0.0625, 0.0828, 0.1984, 0.4703, 0.7797};

  solace_ctrl_cosim wrapper (.in({d_lo, d_hi, 1'b0, start, rst_n, clk}), .out(out));

  always #41.667 clk = ~clk;

  // Behavioural stage: ideal comparators and residue updates in the control's timing
  always @(posedge out[7]) begin
    d_hi = residue > 0.2;
    d_lo = residue > -0.2;
  end

  always @(posedge clk) begin
    #5;
    if (out[0]) residue = vin;
    else if (!out[1] && out[2]) residue = 2.0 * residue - (out[3] ? 0.8 : (out[4] ? -0.8 : 0.0));
    else if (!out[1]) residue = 2.0 * residue - (out[5] ? 0.8 : (out[6] ? -0.8 : 0.0));
  end

  // Stop a run that hangs waiting for valid
  initial begin
    #1_000_000;
    $display("cosim_sum: timed out, %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

  initial begin
    #100 rst_n = 1'b1;

    // Leave the control its two clock edges to come out of reset
    repeat (2) @(posedge clk);

    // Convert each input and check the sum against the input and against the code
    for (index = 0; index < 8; index = index + 1) begin
      vin = inputs[index];
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(posedge out[18]);
      #1;
      sum = $signed(out[31:19]);
      code = out[17:8];
      fine = sum / 8.0;
      expected = vin / 1.6 * 1024.0;
      if (fine - expected <= 0.125 && expected - fine <= 0.125 && code == ((sum + 4) >>> 3) + 512) begin
        passed = passed + 1;
      end else begin
        failed = failed + 1;
        $display("cosim_sum: input %f LSB gave sum %0d and code %0d", expected, sum, code);
      end
      repeat (30) @(posedge clk);
    end

    $display("cosim_sum: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
