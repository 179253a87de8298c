// SOLACE conversion control

`timescale 1ns / 1ps

module solace_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       d_hi,
    input  logic       d_lo,
    output logic       samp,
    output logic       lvl,
    output logic       bank,
    output logic       sela_p,
    output logic       sela_m,
    output logic       selb_p,
    output logic       selb_m,
    output logic       cclk,
    output logic [9:0] data,
    output logic       valid
);

  localparam int unsigned LAST_CLOCK = 23;

  logic        busy;
  logic [4:0]  count;
  logic [4:0]  count_next;
  logic        busy_next;
  logic        first_strobe;
  logic        estimate_strobe;
  logic signed [12:0] accumulator;
  logic signed [13:0] rounded;
  logic decision_p;
  logic decision_m;
  logic hold_n;
  logic [1:0] release_sync;
  logic clear_n;

  // Clear at once on pd, without a clock, and release on the second rising edge after pd falls
  // A hub may stop the clock through power-down, so pd must not wait for an edge to abort.
  assign hold_n = rst_n && !pd;

  always_ff @(posedge clk or negedge hold_n) begin
    if (!hold_n) release_sync <= '0;
    else         release_sync <= {release_sync[0], 1'b1};
  end

  assign clear_n = release_sync[1];

  // Sequencer
  always_comb begin
    busy_next  = busy;
    count_next = count;
    if (busy && count != LAST_CLOCK[4:0]) begin
      count_next = count + 5'd1;
    end else if (start) begin
      busy_next  = 1'b1;
      count_next = '0;
    end else begin
      busy_next  = 1'b0;
      count_next = '0;
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      busy  <= 1'b0;
      count <= '0;
    end else begin
      busy  <= busy_next;
      count <= count_next;
    end
  end

  // Switch phases, registered so that they change together after the rising edge
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      samp         <= 1'b1;
      lvl          <= 1'b0;
      bank         <= 1'b0;
      first_strobe <= 1'b0;
    end else begin
      samp         <= !busy_next || count_next < 5'd2;
      lvl          <= busy_next && count_next >= 5'd2 && count_next[0];
      bank         <= busy_next && count_next >= 5'd2 && !count_next[1];
      first_strobe <= busy_next && count_next == 5'd1;
    end
  end

  // Estimate strobe at the falling edge in the middle of each estimate clock
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) estimate_strobe <= 1'b0;
    else          estimate_strobe <= !samp && !lvl;
  end

  // Comparators stay latched through the level shift and reset at the next estimate
  assign cclk = first_strobe || estimate_strobe || lvl;

  // Decode the two comparators into d = +1, 0, -1
  assign decision_p = d_hi;
  assign decision_m = !d_lo && !d_hi;

  // Load each decision into the bank that holds the residue it was taken on
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sela_p      <= 1'b0;
      sela_m      <= 1'b0;
      selb_p      <= 1'b0;
      selb_m      <= 1'b0;
      accumulator <= '0;
    end else if (first_strobe) begin
      selb_p      <= decision_p;
      selb_m      <= decision_m;
      accumulator <= decision_p ? 13'sd1 : (decision_m ? -13'sd1 : 13'sd0);
    end else if (lvl) begin
      if (bank) begin
        selb_p <= decision_p;
        selb_m <= decision_m;
      end else begin
        sela_p <= decision_p;
        sela_m <= decision_m;
      end
      accumulator <= (accumulator <<< 1) + (decision_p ? 13'sd1 : (decision_m ? -13'sd1 : 13'sd0));
    end
  end

  // Round D/8 to the nearest code and saturate to 0..1023
  assign rounded = (14'(accumulator) + 14'sd4) >>> 3;

  // The last code stays on data through power-down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data <= 10'd512;
    end else if (busy && count == LAST_CLOCK[4:0]) begin
      if (rounded > 14'sd511)       data <= 10'd1023;
      else if (rounded < -14'sd512) data <= 10'd0;
      else                          data <= 10'(rounded + 14'sd512);
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) valid <= 1'b0;
    else          valid <= busy && count == LAST_CLOCK[4:0];
  end

endmodule
