`timescale 1ps/1fs

module alcora_qvco #(
    parameter real L_diff       = 6.28e-9,   // H, primary with leads at 2.44 GHz, transformer alone, secondary open
    parameter real C_fixed      = 0.653e-12, // F, one tank at code 0 with varactors mid-curve, the pair's runs over 1 + F_offset
    parameter real C_unit       = 27.4e-15,  // F, one bank unit, same runs
    parameter real C_var_half   = 27.1e-15,  // F, half the varactor swing, same runs
    parameter real V_var_mid    = 0.53,      // V, vtune at the middle of the C-V curve, same runs
    parameter real V_var_width  = 0.46,      // V, width of the C-V curve, same runs
    parameter real F_offset     = 0.024,     // pair over its tanks' resonance, against the I core alone with Q's tank held
    parameter real Phase_error  = 0.0,       // deg, Q's lag on I beyond a quarter period, at the clock pins
    parameter real Amp_fit      = 1.41,      // V, differential peak tank amplitude, code 3, the pair's runs
    parameter real Amp_per_code = -0.0094,   // V, amplitude change per band code, same runs
    parameter real T_start      = 250e-9,    // s, en to the first clock edge
    parameter real VDD_min      = 0.45,      // V, core supply below which the model is off
    parameter real VBUF_min     = 1.5        // V, buffer supply below which the model is off
) (
    input  logic       en,
    input  logic [2:0] band,
    input  real        vtune,
    input  real        vdd,
    input  real        vbuf,
    output logic       clk_i_p,
    output logic       clk_i_n,
    output logic       clk_q_p,
    output logic       clk_q_n,
    output real        freq_hz,
    output real        amp_v,
    output real        t_start_s
);

  localparam real PI = 3.14159265358979323846;

  real code;
  real shape;
  real c_tank;
  real f_tank;
  real lag_s;
  real amplitude;

  // tank of each core, and the pair above its resonance
  // The pair's fit has runs at its corner's supply only, so vdd does not move the frequency here
  // and only switches the model off.
  assign code    = real'(band);
  assign shape   = $tanh((V_var_mid - vtune) / V_var_width);
  assign c_tank  = C_fixed + code * C_unit + C_var_half * shape;
  assign f_tank  = 1.0 / (2.0 * PI * $sqrt(L_diff * c_tank));
  assign freq_hz = (1.0 + F_offset) * f_tank;

  // Q's edges follow I's by a quarter period and the phase error
  assign lag_s = (0.25 + Phase_error / 360.0) / freq_hz;

  assign amplitude = Amp_fit + Amp_per_code * (code - 3.0);
  assign t_start_s = T_start;

  // a lag outside the half period would reorder the edges, so such a pair never starts
  logic supplied;
  logic viable;
  assign supplied = vdd >= VDD_min && vbuf >= VBUF_min;
  assign viable   = freq_hz > 0.0 && amplitude > 0.0 && T_start > 0.0
                 && Phase_error > -90.0 && Phase_error < 90.0;

  // start timer
  int unsigned enable_count;
  int unsigned start_request;
  bit started;

  // the delays follow the real inputs, so verilator cannot prove them nonzero, and parameters
  // that can never start make the wait below constant
  /* verilator lint_off ZERODLY */
  /* verilator lint_off WAITCONST */

  always @(posedge en) begin
    enable_count <= enable_count + 1;
    if (viable) start_request <= #(T_start * 1s) enable_count + 1;
  end

  // a request from an earlier enable may land late and is ignored
  always @(negedge en or start_request) begin
    if (!en) started <= 1'b0;
    else if (start_request == enable_count) started <= 1'b1;
  end

  logic running;
  assign running = en && supplied && viable && started;
  assign amp_v   = running ? amplitude : 0.0;

  // oscillation, I rising at the start and Q taking I's level one lag later
  bit phase_i;
  bit phase_q;

  always begin
    wait (running);
    phase_i = 1'b1;
    phase_q = 1'b0;
    while (running) begin
      #(lag_s * 1s);
      phase_q = phase_i;
      #((0.5 / freq_hz - lag_s) * 1s);
      phase_i = ~phase_i;
    end
    phase_i = 1'b0;
    phase_q = 1'b0;
  end
  /* verilator lint_on WAITCONST */
  /* verilator lint_on ZERODLY */

  // one process drives every output, so icarus shows no zero-width overlap
  always_comb begin
    clk_i_p = running & phase_i;
    clk_i_n = running & ~phase_i;
    clk_q_p = running & phase_q;
    clk_q_n = running & ~phase_q;
  end

endmodule
