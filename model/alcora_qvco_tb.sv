`timescale 1ps/1fs

module alcora_qvco_tb #(
    parameter real L_diff       = 6.28e-9,
    parameter real C_fixed      = 0.653e-12,
    parameter real C_unit       = 27.4e-15,
    parameter real C_var_half   = 27.1e-15,
    parameter real V_var_mid    = 0.53,
    parameter real V_var_width  = 0.46,
    parameter real F_offset     = 0.024,
    parameter real Phase_error  = 0.0,
    parameter real Amp_fit      = 1.41,
    parameter real Amp_per_code = -0.0094,
    parameter real T_start      = 250e-9,
    parameter real VDD_min      = 0.45,
    parameter real VBUF_min     = 1.5
);

  localparam int  MEASURED_EDGES = 200;
  localparam int  LINE_CHARS     = 1024;
  localparam real SETTLE_S       = 1e-9;
  localparam real IDLE_S         = 2e-9;
  localparam real WAIT_S         = 1e-6;

  logic       en;
  logic [2:0] band;
  real        vtune;
  real        vdd;
  real        vbuf;
  logic       clk_i_p;
  logic       clk_i_n;
  logic       clk_q_p;
  logic       clk_q_n;
  real        freq_hz;
  real        amp_v;
  real        t_start_s;

  alcora_qvco #(
      .L_diff      (L_diff),
      .C_fixed     (C_fixed),
      .C_unit      (C_unit),
      .C_var_half  (C_var_half),
      .V_var_mid   (V_var_mid),
      .V_var_width (V_var_width),
      .F_offset    (F_offset),
      .Phase_error (Phase_error),
      .Amp_fit     (Amp_fit),
      .Amp_per_code(Amp_per_code),
      .T_start     (T_start),
      .VDD_min     (VDD_min),
      .VBUF_min    (VBUF_min)
  ) dut (
      .en       (en),
      .band     (band),
      .vtune    (vtune),
      .vdd      (vdd),
      .vbuf     (vbuf),
      .clk_i_p  (clk_i_p),
      .clk_i_n  (clk_i_n),
      .clk_q_p  (clk_q_p),
      .clk_q_n  (clk_q_n),
      .freq_hz  (freq_hz),
      .amp_v    (amp_v),
      .t_start_s(t_start_s)
  );

  function automatic bit blank(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\r" && text[i] != "\n") return 1'b0;
    return 1'b1;
  endfunction

  // start-up, then the clk_i_p period and the lag of clk_q_p behind it, at the inputs already driven
  // icarus 12 aborts on a join_any inside an automatic task, so this one is static
  /* verilator lint_off ZERODLY */
  task static measure(output real freq_clk_hz, output real phase_clk_deg, output real t_start_clk_s);
    realtime enabled_at;
    realtime first_edge;
    realtime last_edge;
    realtime lag_sum;
    time limit;
    bit clocked;

    // a delay inside a fork truncates a task's real to an integer in verilator 5.032, so the
    // timeout is held in whole picoseconds
    limit = time'(WAIT_S * 1s);
    if (t_start_s > 0.0 && t_start_s < 1.0) limit += time'(2.0 * t_start_s * 1s);

    en = 1'b1;
    enabled_at = $realtime;
    clocked = 1'b0;
    fork
      begin
        @(posedge clk_i_p);
        clocked = 1'b1;
      end
      #limit;
    join_any
    disable fork;

    freq_clk_hz = 0.0;
    phase_clk_deg = 0.0;
    t_start_clk_s = 0.0;
    if (clocked) begin
      t_start_clk_s = ($realtime - enabled_at) / 1s;
      @(posedge clk_i_p);
      first_edge = $realtime;
      last_edge = first_edge;
      lag_sum = 0.0;
      repeat (MEASURED_EDGES) begin
        @(posedge clk_q_p);
        lag_sum += $realtime - last_edge;
        @(posedge clk_i_p);
        last_edge = $realtime;
      end
      freq_clk_hz = MEASURED_EDGES / ((last_edge - first_edge) / 1s);
      phase_clk_deg = 360.0 * lag_sum / (last_edge - first_edge);

      #(0.125 / freq_clk_hz * 1s);
      if (clk_i_n !== ~clk_i_p) $fatal(1, "clk_i_n is not the complement of clk_i_p");
      if (clk_q_n !== ~clk_q_p) $fatal(1, "clk_q_n is not the complement of clk_q_p");
    end
  endtask
  /* verilator lint_on ZERODLY */

  task automatic run_point(int results_file, int code, real vtune_value, real vdd_value,
                         real vbuf_value);
    real freq_clk_hz;
    real phase_clk_deg;
    real t_start_clk_s;

    band  = code[2:0];
    vtune = vtune_value;
    vdd   = vdd_value;
    vbuf  = vbuf_value;
    #(SETTLE_S * 1s);

    measure(freq_clk_hz, phase_clk_deg, t_start_clk_s);
    $fwrite(results_file, "%0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", code, vtune, vdd,
            vbuf, freq_hz, freq_clk_hz, phase_clk_deg, amp_v, t_start_s, t_start_clk_s);

    en = 1'b0;
    #(IDLE_S * 1s);
  endtask

  initial begin
    string points_name;
    string results_name;
    logic [8*LINE_CHARS-1:0] buffer;
    string line;
    string rest;
    int points_file;
    int results_file;
    int line_number;
    int count;
    int fields;
    int code;
    real vtune_value;
    real vdd_value;
    real vbuf_value;

    en = 1'b0;
    band = 3'd0;
    vtune = 0.0;
    vdd = 0.0;
    vbuf = 0.0;

    if (!$value$plusargs("points=%s", points_name)) $fatal(1, "no +points=FILE");
    if (!$value$plusargs("results=%s", results_name)) $fatal(1, "no +results=FILE");
    points_file = $fopen(points_name, "r");
    if (points_file == 0) $fatal(1, "cannot read %s", points_name);
    results_file = $fopen(results_name, "w");
    if (results_file == 0) $fatal(1, "cannot write %s", results_name);

    // a continue in this loop loses count in verilator 5.046, so blank lines are skipped by the if
    line_number = 0;
    count = 0;
    while ($fgets(buffer, points_file) > 0) begin
      // icarus 12 reads a line into a vector only, not into a string
      line = string'(buffer);
      line_number++;
      if (line.len() == LINE_CHARS && line[LINE_CHARS-1] != "\n")
        $fatal(1, "%s:%0d: longer than %0d characters", points_name, line_number, LINE_CHARS - 1);
      if (!blank(line)) begin
        // a trailing %s that finds nothing makes verilator return -1 rather than 4, so scan twice
        fields = $sscanf(line, "%d %f %f %f", code, vtune_value, vdd_value, vbuf_value);
        if (fields != 4 || code < 0 || code > 7)
          $fatal(1, "%s:%0d: expected band (0 to 7) vtune vdd vbuf", points_name, line_number);
        if ($sscanf(line, "%d %f %f %f %s", code, vtune_value, vdd_value, vbuf_value, rest) == 5)
          $fatal(1, "%s:%0d: unexpected '%s' after the point", points_name, line_number, rest);

        run_point(results_file, code, vtune_value, vdd_value, vbuf_value);
        count++;
      end
    end
    $fclose(points_file);
    $fclose(results_file);

    if (count == 0) $fatal(1, "%s holds no points", points_name);
    $finish;
  end

endmodule
