`timescale 1ps / 1ps

// d_cosim sees scalar ports in declaration order, inputs then outputs
module alcora_band_select_cosim #(
    parameter int TARGET        = 300,
    parameter int WINDOW_COARSE = 32,
    parameter int WINDOW_FINE   = 128,
    parameter int SETTLE_CYCLES = 9,
    parameter int ACK_TIMEOUT   = 16
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic start,
    input  logic fb_clk,
    output logic band0,
    output logic band1,
    output logic band2,
    output logic hold,
    output logic done,
    output logic out_of_range
);

  logic [2:0] band;

  alcora_band_select #(
      .WINDOW_COARSE(WINDOW_COARSE),
      .WINDOW_FINE  (WINDOW_FINE),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .ACK_TIMEOUT  (ACK_TIMEOUT)
  ) search (
      .clk_ref     (clk_ref),
      .rst_n       (rst_n),
      .start       (start),
      .fb_clk      (fb_clk),
      .target      (12'(TARGET)),
      .band        (band),
      .hold        (hold),
      .done        (done),
      .out_of_range(out_of_range)
  );

  assign {band2, band1, band0} = band;

endmodule
