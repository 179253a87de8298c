// Control wrapper for ngspice d_cosim

`timescale 1ns / 1ps

module solace_ctrl_cosim (
    input  logic [5:0]  in,
    output logic [18:0] out
);

  solace_ctrl control (
      .clk   (in[0]),
      .rst_n (in[1]),
      .start (in[2]),
      .pd    (in[3]),
      .d_hi  (in[4]),
      .d_lo  (in[5]),
      .samp  (out[0]),
      .lvl   (out[1]),
      .bank  (out[2]),
      .sela_p(out[3]),
      .sela_m(out[4]),
      .selb_p(out[5]),
      .selb_m(out[6]),
      .cclk  (out[7]),
      .data  (out[17:8]),
      .valid (out[18])
  );

endmodule
