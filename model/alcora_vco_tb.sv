`timescale 1ps/1fs

module alcora_vco_tb #(
    parameter real L_diff       = 1.1e-9,
    parameter real Q_tank       = 8.0,
    parameter real C_fixed      = 3.2e-12,
    parameter real C_unit       = 60e-15,
    parameter real C_var_half   = 0.15e-12,
    parameter real V_var_mid    = 0.65,
    parameter real V_var_width  = 0.35,
    parameter real VDD_fit      = 0.55,
    parameter real V_push_0     = 0.05,
    parameter real V_push_1     = 0.55,
    parameter real V_push_2     = 0.65,
    parameter real V_push_3     = 1.15,
    parameter real C_push_0     = -60e-15,
    parameter real C_push_1     = -35e-15,
    parameter real C_push_2     = -25e-15,
    parameter real C_push_3     = -35e-15,
    parameter real Amp_fit      = 1.5,
    parameter real Amp_per_code = -0.02,
    parameter real Amp_per_volt = 2.0,
    parameter real G_loop       = 2.8,
    parameter real T_enable     = 10e-9,
    parameter real V_seed       = 1e-3,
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
  logic       clk_p;
  logic       clk_n;
  real        freq_hz;
  real        amp_v;
  real        t_start_s;

  alcora_vco #(
      .L_diff      (L_diff),
      .Q_tank      (Q_tank),
      .C_fixed     (C_fixed),
      .C_unit      (C_unit),
      .C_var_half  (C_var_half),
      .V_var_mid   (V_var_mid),
      .V_var_width (V_var_width),
      .VDD_fit     (VDD_fit),
      .V_push_0    (V_push_0),
      .V_push_1    (V_push_1),
      .V_push_2    (V_push_2),
      .V_push_3    (V_push_3),
      .C_push_0    (C_push_0),
      .C_push_1    (C_push_1),
      .C_push_2    (C_push_2),
      .C_push_3    (C_push_3),
      .Amp_fit     (Amp_fit),
      .Amp_per_code(Amp_per_code),
      .Amp_per_volt(Amp_per_volt),
      .G_loop      (G_loop),
      .T_enable    (T_enable),
      .V_seed      (V_seed),
      .VDD_min     (VDD_min),
      .VBUF_min    (VBUF_min)
  ) dut (
      .en       (en),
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

  function automatic bit blank(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\r" && text[i] != "\n") return 1'b0;
    return 1'b1;
  endfunction

  // start-up, then the clk_p period, at the inputs already driven
  // icarus 12 aborts on a join_any inside an automatic task, so this one is static
  /* verilator lint_off ZERODLY */
  task static measure(output real freq_clk_hz, output real t_start_clk_s);
    realtime enabled_at;
    realtime first_edge;
    realtime last_edge;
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
        @(posedge clk_p);
        clocked = 1'b1;
      end
      #limit;
    join_any
    disable fork;

    freq_clk_hz = 0.0;
    t_start_clk_s = 0.0;
    if (clocked) begin
      t_start_clk_s = ($realtime - enabled_at) / 1s;
      @(posedge clk_p);
      first_edge = $realtime;
      repeat (MEASURED_EDGES) @(posedge clk_p);
      last_edge = $realtime;
      freq_clk_hz = MEASURED_EDGES / ((last_edge - first_edge) / 1s);

      #(0.25 / freq_clk_hz * 1s);
      if (clk_n !== ~clk_p) $fatal(1, "clk_n is not the complement of clk_p");
    end
  endtask
  /* verilator lint_on ZERODLY */

  task automatic run_point(int results_file, int code, real vtune_value, real vdd_value,
                         real vbuf_value);
    real freq_clk_hz;
    real t_start_clk_s;

    band  = code[2:0];
    vtune = vtune_value;
    vdd   = vdd_value;
    vbuf  = vbuf_value;
    #(SETTLE_S * 1s);

    measure(freq_clk_hz, t_start_clk_s);
    $fwrite(results_file, "%0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", code, vtune, vdd, vbuf,
            freq_hz, freq_clk_hz, amp_v, t_start_s, t_start_clk_s);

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
