`timescale 1ps/1fs

module alcora_band_select_tb #(
    parameter real L_diff        = 1.1e-9,
    parameter real Q_tank        = 8.0,
    parameter real C_fixed       = 3.2e-12,
    parameter real C_unit        = 60e-15,
    parameter real C_var_half    = 0.15e-12,
    parameter real V_var_mid     = 0.65,
    parameter real V_var_width   = 0.35,
    parameter real VDD_fit       = 0.55,
    parameter real V_push_0      = 0.05,
    parameter real V_push_1      = 0.55,
    parameter real V_push_2      = 0.65,
    parameter real V_push_3      = 1.15,
    parameter real C_push_0      = -60e-15,
    parameter real C_push_1      = -35e-15,
    parameter real C_push_2      = -25e-15,
    parameter real C_push_3      = -35e-15,
    parameter real Amp_fit       = 1.5,
    parameter real Amp_per_code  = -0.02,
    parameter real Amp_per_volt  = 2.0,
    parameter real G_loop        = 2.8,
    parameter real T_enable      = 10e-9,
    parameter real V_seed        = 1e-3,
    parameter real VDD_min       = 0.45,
    parameter real VBUF_min      = 1.5,
    parameter real VDD           = 0.55,
    parameter real VBUF          = 1.8,
    parameter int  SEED          = 1,
    parameter real F_REF         = 32e6,
    parameter int  WINDOW_COARSE = 16,
    parameter int  WINDOW_FINE   = 128,
    parameter int  SETTLE_CYCLES = 5,
    parameter int  ACK_TIMEOUT   = 8
);

  localparam int  TARGET_BITS = 12;
  localparam int  DIVIDE      = 16;
  localparam int  LINE_CHARS  = 1024;
  localparam real VTUNE_HOLD  = 0.6;
  localparam real VTUNE_LOW   = 0.2;
  localparam real VTUNE_HIGH  = 1.0;
  // bisection range for the Vtune that reaches a target, wide enough to place a miss
  localparam real SOLVE_LOW   = -1.0;
  localparam real SOLVE_HIGH  = 2.0;
  localparam int  SOLVE_STEPS = 44;
  localparam int  START_CYCLES = 4;
  // a search takes about 320 clk_ref cycles at the default windows
  localparam int  LIMIT_CYCLES = 8 * (3 * WINDOW_COARSE + 2 * WINDOW_FINE
                                      + 7 * (SETTLE_CYCLES + ACK_TIMEOUT + 4));
  localparam real START_VTUNE = 0.6;

  // seeded draws, the same in every simulator
  int unsigned draws;

  function automatic int unsigned xorshift(input int unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  // oscillator and calculator
  logic       clk_p;
  logic       clk_n;
  real        freq_hz;
  real        amp_v;
  real        t_start_s;
  real        vtune;
  real        vdd;
  real        vbuf;
  real        locked_vtune;
  logic       enable;

  logic       probe_enable;
  logic [2:0] probe_band;
  real        probe_vtune;
  real        probe_freq;
  logic       probe_clk_p;
  logic       probe_clk_n;
  real        probe_amp;
  real        probe_start;

  logic                   clk_ref;
  logic                   rst_n;
  logic                   start;
  logic                   fb_clk;
  logic [TARGET_BITS-1:0] target;
  logic [2:0]             band;
  logic                   hold;
  logic                   done;
  logic                   out_of_range;

  assign vdd   = VDD;
  assign vbuf  = VBUF;
  assign vtune = hold ? VTUNE_HOLD : locked_vtune;

  alcora_vco #(
      .L_diff(L_diff), .Q_tank(Q_tank), .C_fixed(C_fixed), .C_unit(C_unit),
      .C_var_half(C_var_half), .V_var_mid(V_var_mid), .V_var_width(V_var_width),
      .VDD_fit(VDD_fit), .V_push_0(V_push_0), .V_push_1(V_push_1), .V_push_2(V_push_2),
      .V_push_3(V_push_3), .C_push_0(C_push_0), .C_push_1(C_push_1), .C_push_2(C_push_2),
      .C_push_3(C_push_3), .Amp_fit(Amp_fit), .Amp_per_code(Amp_per_code),
      .Amp_per_volt(Amp_per_volt), .G_loop(G_loop), .T_enable(T_enable), .V_seed(V_seed),
      .VDD_min(VDD_min), .VBUF_min(VBUF_min)
  ) vco (
      .en       (enable),
      .band     (band),
      .vtune    (vtune),
      .vdd      (vdd),
      .vbuf     (vbuf),
      .clk_p    (clk_p),
      .clk_n    (clk_n),
      .freq_hz  (freq_hz),
      .amp_v    (amp_v),
      .t_start_s(t_start_s)
  );

  // disabled, so it never oscillates and only its freq_hz is read
  alcora_vco #(
      .L_diff(L_diff), .Q_tank(Q_tank), .C_fixed(C_fixed), .C_unit(C_unit),
      .C_var_half(C_var_half), .V_var_mid(V_var_mid), .V_var_width(V_var_width),
      .VDD_fit(VDD_fit), .V_push_0(V_push_0), .V_push_1(V_push_1), .V_push_2(V_push_2),
      .V_push_3(V_push_3), .C_push_0(C_push_0), .C_push_1(C_push_1), .C_push_2(C_push_2),
      .C_push_3(C_push_3), .Amp_fit(Amp_fit), .Amp_per_code(Amp_per_code),
      .Amp_per_volt(Amp_per_volt), .G_loop(G_loop), .T_enable(T_enable), .V_seed(V_seed),
      .VDD_min(VDD_min), .VBUF_min(VBUF_min)
  ) calculator (
      .en       (probe_enable),
      .band     (probe_band),
      .vtune    (probe_vtune),
      .vdd      (vdd),
      .vbuf     (vbuf),
      .clk_p    (probe_clk_p),
      .clk_n    (probe_clk_n),
      .freq_hz  (probe_freq),
      .amp_v    (probe_amp),
      .t_start_s(probe_start)
  );

  // prescaler, divide by 16 from a seeded count
  logic [3:0] divider;

  always @(posedge clk_p) divider <= divider + 4'd1;
  assign fb_clk = divider[3];

  alcora_band_select #(
      .WINDOW_COARSE(WINDOW_COARSE),
      .WINDOW_FINE  (WINDOW_FINE),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .ACK_TIMEOUT  (ACK_TIMEOUT),
      .TARGET_BITS  (TARGET_BITS)
  ) dut (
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

  // reference clock, from a seeded phase
  localparam real REF_HALF_PS = 0.5e12 / F_REF;
  real ref_phase_ps;

  /* verilator lint_off ZERODLY */
  initial begin
    clk_ref = 1'b0;
    #(ref_phase_ps * 1ps);
    forever #(REF_HALF_PS * 1ps) clk_ref = ~clk_ref;
  end
  /* verilator lint_on ZERODLY */

  // done rises once a search
  int      done_rises;
  realtime done_at;

  always @(posedge done) begin
    done_rises++;
    done_at = $realtime;
  end

  function automatic bit blank(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\r" && text[i] != "\n") return 1'b0;
    return 1'b1;
  endfunction

  // model frequency at one point, from the calculator
  task automatic frequency_at(input logic [2:0] code, input real vtune_value, output real hz);
    probe_band  = code;
    probe_vtune = vtune_value;
    #1ps;
    hz = probe_freq;
  endtask

  // the Vtune at which the band reaches the target; the frequency rises with Vtune
  task automatic reaching_vtune(input logic [2:0] code, input real target_hz, output real vtune_value);
    real low;
    real high;
    real middle;
    real hz;
    low  = SOLVE_LOW;
    high = SOLVE_HIGH;
    for (int i = 0; i < SOLVE_STEPS; i++) begin
      middle = 0.5 * (low + high);
      frequency_at(code, middle, hz);
      if (hz < target_hz) low = middle;
      else high = middle;
    end
    vtune_value = 0.5 * (low + high);
  endtask

  initial begin
    string targets_name;
    string results_name;
    logic [8*LINE_CHARS-1:0] buffer;
    string line;
    string rest;
    int targets_file;
    int results_file;
    int line_number;
    int count;
    int misses;
    int timeouts;
    int ends;
    real target_hz;
    real target_edges;
    real least_margin;
    real longest_us;
    realtime started_at;
    int cycles;
    int rises_before;
    real search_us;
    real low_hz;
    real high_hz;
    real reach_v;
    real margin;
    bit miss;
    bit timed_out;
    string verdict;

    draws         = xorshift(SEED == 0 ? 32'h1234_5678 : SEED);
    divider       = 4'(draws % DIVIDE);
    draws         = xorshift(draws);
    ref_phase_ps  = real'(draws % 1000) / 1000.0 * 2.0 * REF_HALF_PS;
    rst_n         = 1'b1;
    start         = 1'b0;
    target        = '0;
    locked_vtune  = START_VTUNE;
    probe_enable  = 1'b0;
    probe_band    = 3'd0;
    probe_vtune   = VTUNE_HOLD;
    done_rises    = 0;
    enable        = 1'b0;

    if (!$value$plusargs("targets=%s", targets_name)) $fatal(1, "no +targets=FILE");
    if (!$value$plusargs("results=%s", results_name)) $fatal(1, "no +results=FILE");
    targets_file = $fopen(targets_name, "r");
    if (targets_file == 0) $fatal(1, "cannot read %s", targets_name);
    results_file = $fopen(results_name, "w");
    if (results_file == 0) $fatal(1, "cannot write %s", results_name);

    // every flop starts at zero in Verilator, so the synchronised reset has no falling edge and the
    // band takes its reset value only at a clk_ref edge; en waits for it, because the model's
    // start-up delay depends on the band
    #(1e-9 * 1s);
    rst_n = 1'b0;
    repeat (2) @(posedge clk_ref);
    #(1e-9 * 1s);
    enable = 1'b1;
    #(2.0 * (T_enable + 100e-9) * 1s);
    if (freq_hz <= 0.0 || amp_v <= 0.0) $fatal(1, "the oscillator model is not running");
    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    line_number  = 0;
    count        = 0;
    misses       = 0;
    timeouts     = 0;
    ends         = 0;
    least_margin = 1.0e9;
    longest_us   = 0.0;
    while ($fgets(buffer, targets_file) > 0) begin
      line = string'(buffer);
      line_number++;
      if (line.len() == LINE_CHARS && line[LINE_CHARS-1] != "\n")
        $fatal(1, "%s:%0d: longer than %0d characters", targets_name, line_number, LINE_CHARS - 1);
      if (!blank(line)) begin
        if ($sscanf(line, "%f", target_hz) != 1 || target_hz <= 0.0)
          $fatal(1, "%s:%0d: expected a target in Hz", targets_name, line_number);
        if ($sscanf(line, "%f %s", target_hz, rest) == 2)
          $fatal(1, "%s:%0d: unexpected '%s' after the target", targets_name, line_number, rest);

        // target as fb_clk edges over the fine window, rounded half up
        target_edges = 2.0 * target_hz * WINDOW_FINE / (DIVIDE * F_REF);
        if (target_edges >= 2.0 ** TARGET_BITS - 0.5)
          $fatal(1, "%s:%0d: target beyond %0d bits", targets_name, line_number, TARGET_BITS);

        // search
        rises_before = done_rises;
        // inputs change on the falling edge, away from the edge that samples them
        @(negedge clk_ref);
        target = TARGET_BITS'($rtoi($floor(target_edges + 0.5)));
        start = 1'b1;
        started_at = $realtime;
        repeat (START_CYCLES) @(negedge clk_ref);
        start = 1'b0;
        cycles = START_CYCLES;
        while (done_rises == rises_before && cycles < LIMIT_CYCLES) begin
          @(posedge clk_ref);
          cycles++;
        end
        timed_out = done_rises == rises_before;
        search_us = timed_out ? 0.0 : (done_at - started_at) / 1us;

        // reach of the chosen band
        frequency_at(band, VTUNE_LOW, low_hz);
        frequency_at(band, VTUNE_HIGH, high_hz);
        reaching_vtune(band, target_hz, reach_v);
        margin = reach_v - VTUNE_LOW < VTUNE_HIGH - reach_v ? reach_v - VTUNE_LOW
                                                            : VTUNE_HIGH - reach_v;
        miss = timed_out || target_hz < low_hz || target_hz > high_hz;
        if (!timed_out) locked_vtune = reach_v < 0.1 ? 0.1 : reach_v > 1.1 ? 1.1 : reach_v;

        count++;
        if (miss) misses++;
        if (timed_out) timeouts++;
        if (out_of_range) ends++;
        if (margin < least_margin) least_margin = margin;
        if (search_us > longest_us) longest_us = search_us;

        $fwrite(results_file, "%.3f %0d %0d %0d %0d %.6f %.3f %.3f %.9f %.9f %0d\n",
                target_hz, target, band, out_of_range, timed_out, search_us, low_hz, high_hz,
                reach_v, margin, miss);
        // a string from a conditional operator is padded in icarus, so the verdict is chosen here
        if (timed_out) verdict = "timed out, miss";
        else if (miss) verdict = "miss";
        else verdict = "reached";
        $display("target %.3f MHz (%0d edges): band %0d, out_of_range %0d, search %.3f us, reach %.3f to %.3f MHz, Vtune %.4f V, margin %.4f V, %s",
                 target_hz / 1e6, target, band, out_of_range, search_us, low_hz / 1e6,
                 high_hz / 1e6, reach_v, margin, verdict);
      end
    end
    $fclose(targets_file);
    $fclose(results_file);

    if (count == 0) $fatal(1, "%s holds no targets", targets_name);
    $display("targets = %0d", count);
    $display("misses = %0d", misses);
    $display("timeouts = %0d", timeouts);
    $display("out_of_range = %0d", ends);
    $display("least_margin_v = %.6f", least_margin);
    $display("longest_search_us = %.6f", longest_us);
    $finish;
  end

endmodule
