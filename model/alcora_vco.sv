`timescale 1ps/1fs

module alcora_vco #(
    parameter real L_diff       = 1.1e-9,   // H, primary with leads at 2.44 GHz, transformer alone, secondary open
    parameter real Q_tank       = 8.0,      // loaded tank Q, pair off, from the tank admittance
    parameter real C_fixed      = 3.2e-12,  // F, code 0 with varactors mid-curve, whole circuit in oscillation
    parameter real C_unit       = 60e-15,   // F, one bank unit, same runs
    parameter real C_var_half   = 0.15e-12, // F, half the varactor swing, same runs
    parameter real V_var_mid    = 0.65,     // V, vtune at the middle of the C-V curve, same runs
    parameter real V_var_width  = 0.35,     // V, width of the C-V curve, same runs
    parameter real VDD_fit      = 0.55,     // V, core supply of those runs, the corner's own
    parameter real V_push_0     = 0.05,     // V, vtune of the first pushing knot, runs at vdd 0.5 and 0.6 V
    parameter real V_push_1     = 0.55,     // V, second knot
    parameter real V_push_2     = 0.65,     // V, third knot
    parameter real V_push_3     = 1.15,     // V, fourth knot
    parameter real C_push_0     = -60e-15,  // F/V, tank capacitance change per volt of vdd at V_push_0, same runs
    parameter real C_push_1     = -35e-15,  // F/V, the same at V_push_1
    parameter real C_push_2     = -25e-15,  // F/V, the same at V_push_2
    parameter real C_push_3     = -35e-15,  // F/V, the same at V_push_3
    parameter real Amp_fit      = 1.5,      // V, differential peak tank amplitude, code 3, VDD_fit
    parameter real Amp_per_code = -0.02,    // V, amplitude change per band code
    parameter real Amp_per_volt = 2.0,      // V/V, amplitude change per volt of vdd
    parameter real G_loop       = 2.8,      // small-signal loop gain at the bias point
    parameter real T_enable     = 10e-9,    // s, en to the start of exponential growth
    parameter real V_seed       = 1e-3,     // V, initial differential imbalance
    parameter real VDD_min      = 0.45,     // V, core supply below which the model is off
    parameter real VBUF_min     = 1.5       // V, buffer supply below which the model is off
) (
    input  logic       en,
    input  logic [2:0] band,
    input  real        vtune,
    input  real        vdd,
    input  real        vbuf,
    output logic       clk_p,
    output logic       clk_n,
    output real        freq_hz,
    output real        amp_v,
    output real        t_start_s
);

  localparam real PI = 3.14159265358979323846;

  real code;
  real shape;
  real c_var;
  real c_supply;
  real c_tank;
  real amplitude;
  real sigma;

  // tank
  assign code        = real'(band);
  assign shape       = $tanh((V_var_mid - vtune) / V_var_width);
  assign c_var       = C_var_half * shape;

  // the swing grows with vdd and moves the varactors' and the junctions' capacitance, by an
  // amount taken straight between the knots in vtune and along the end segments beyond them
  assign c_supply    = vtune <= V_push_1
                     ? C_push_0 + (C_push_1 - C_push_0) * (vtune - V_push_0) / (V_push_1 - V_push_0)
                     : vtune <= V_push_2
                     ? C_push_1 + (C_push_2 - C_push_1) * (vtune - V_push_1) / (V_push_2 - V_push_1)
                     : C_push_2 + (C_push_3 - C_push_2) * (vtune - V_push_2) / (V_push_3 - V_push_2);
  assign c_tank      = C_fixed + code * C_unit + c_var + c_supply * (vdd - VDD_fit);
  assign freq_hz     = 1.0 / (2.0 * PI * $sqrt(L_diff * c_tank));

  // amplitude and start-up
  assign amplitude = Amp_fit + Amp_per_code * (code - 3.0) + Amp_per_volt * (vdd - VDD_fit);
  assign sigma     = (G_loop - 1.0) * PI * freq_hz / Q_tank;
  assign t_start_s = T_enable + $ln(0.9 * amplitude / V_seed) / sigma;

  // a tank that cannot grow never starts, which also keeps every delay below finite and positive
  logic supplied;
  logic viable;
  assign supplied = vdd >= VDD_min && vbuf >= VBUF_min;
  assign viable   = freq_hz > 0.0 && sigma > 0.0 && amplitude > 0.0 && t_start_s > 0.0;

  // start timer
  int unsigned enable_count;
  int unsigned start_request;
  bit started;

  // the delays follow the real inputs, so verilator cannot prove them nonzero
  /* verilator lint_off ZERODLY */

  // t_start_s is taken at the rising edge of en, so the inputs must settle before it
  always @(posedge en) begin
    enable_count <= enable_count + 1;
    if (viable) start_request <= #(t_start_s * 1s) enable_count + 1;
  end

  // a request from an earlier enable may land late and is ignored
  always @(negedge en or start_request) begin
    if (!en) started <= 1'b0;
    else if (start_request == enable_count) started <= 1'b1;
  end

  logic running;
  assign running = en && supplied && viable && started;
  assign amp_v   = running ? amplitude : 0.0;

  // oscillation
  bit phase;

  always begin
    wait (running);
    phase = 1'b1;
    while (running) begin
      #(0.5 / freq_hz * 1s);
      phase = ~phase;
    end
    phase = 1'b0;
  end
  /* verilator lint_on ZERODLY */

  // one process drives both outputs, so icarus shows no zero-width overlap
  always_comb begin
    clk_n = running & ~phase;
    clk_p = running & phase;
  end

endmodule
