// the logic testbench sets the search's parameters, which the routed netlist no longer has
module alcora_band_select #(
    parameter int WINDOW_COARSE = 16,
    parameter int WINDOW_FINE   = 128,
    parameter int SETTLE_CYCLES = 5,
    parameter int ACK_TIMEOUT   = 8,
    parameter int COUNT_BITS    = 12,
    parameter int TARGET_BITS   = 12
) (
    input  logic                   clk_ref,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   fb_clk,
    input  logic [TARGET_BITS-1:0] target,
    output logic [2:0]             band,
    output logic                   hold,
    output logic                   done,
    output logic                   out_of_range
);

  // the netlist was built with the defaults, so any other value is refused
  initial begin
    if (WINDOW_COARSE != 16 || WINDOW_FINE != 128 || SETTLE_CYCLES != 5 || ACK_TIMEOUT != 8 ||
        COUNT_BITS != 12 || TARGET_BITS != 12)
      $fatal(1, "the routed netlist has the default parameters only");
  end

  alcora_band_select_routed routed (
      .clk_ref     (clk_ref),
      .rst_n       (rst_n),
      .start       (start),
      .fb_clk      (fb_clk),
      .target      (target),
      .band        (band),
      .hold        (hold),
      .done        (done),
      .out_of_range(out_of_range)
  );

endmodule
