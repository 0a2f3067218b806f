module alcora_band_counter #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  fb_clk,
    input  logic                  rst_n,
    input  logic                  gate,
    output logic                  ack,
    output logic [COUNT_BITS-1:0] count_rise,
    output logic [COUNT_BITS-1:0] count_fall
);

  logic gate_rise;
  logic gate_rise_held;
  logic gate_fall_meta;
  logic gate_fall;
  logic gate_fall_held;

  // gate into the rising-edge side
  alcora_sync gate_synchroniser (
      .clk  (fb_clk),
      .rst_n(rst_n),
      .d    (gate),
      .q    (gate_rise)
  );

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) gate_rise_held <= 1'b0;
    else gate_rise_held <= gate_rise;
  end

  // gate into the falling-edge side
  // the falling-edge counter takes the gate through its own two flops on the falling edge, so
  // its window is quantised apart from the rising one and the sum resolves half an fb_clk cycle
  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_fall_meta <= 1'b0;
      gate_fall      <= 1'b0;
      gate_fall_held <= 1'b0;
    end else begin
      gate_fall_meta <= gate;
      gate_fall      <= gate_fall_meta;
      gate_fall_held <= gate_fall;
    end
  end

  // acknowledge back to clk_ref
  // gate_rise_held falls on the third rising edge after the gate, which is after the second
  // falling edge, so both counters have stopped by the time it falls
  assign ack = gate_rise_held;

  // edge counters
  // each restarts at 1 on its first edge with its gate high and holds once the gate has fallen,
  // so the counts stay still until clk_ref reads them; they saturate rather than wrap
  always_ff @(posedge fb_clk) begin
    if (gate_rise) begin
      if (!gate_rise_held) count_rise <= COUNT_BITS'(1);
      else if (count_rise != '1) count_rise <= count_rise + 1'b1;
    end
  end

  always_ff @(negedge fb_clk) begin
    if (gate_fall) begin
      if (!gate_fall_held) count_fall <= COUNT_BITS'(1);
      else if (count_fall != '1) count_fall <= count_fall + 1'b1;
    end
  end

endmodule
