`timescale 1ps/1fs

module alcora_band_logic_tb #(
    parameter int  SEED          = 1,
    parameter real F_REF         = 32e6,
    parameter int  WINDOW_COARSE = 16,
    parameter int  WINDOW_FINE   = 128,
    parameter int  SETTLE_CYCLES = 5,
    parameter int  ACK_TIMEOUT   = 8
);

  localparam int  TARGET_BITS  = 12;
  localparam int  DIVIDE       = 16;
  localparam int  LINE_CHARS   = 1024;
  localparam int  START_CYCLES = 4;
  localparam int  AFTER_CYCLES = 20;
  localparam int  RESET_CYCLES = 8;
  localparam int  SAMPLES      = 40;
  localparam real RESET_HOLD_S = 200e-9;
  localparam int  LIMIT_CYCLES = 8 * (3 * WINDOW_COARSE + 2 * WINDOW_FINE
                                      + 7 * (SETTLE_CYCLES + ACK_TIMEOUT + 4));
  localparam real REF_HALF_PS  = 0.5e12 / F_REF;

  logic                   clk_ref;
  logic                   rst_n;
  logic                   start;
  logic                   fb_clk;
  logic [TARGET_BITS-1:0] target;
  logic [2:0]             band;
  logic                   hold;
  logic                   done;
  logic                   out_of_range;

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

  // seeded draws
  int unsigned draws = SEED == 0 ? 32'h1234_5678 : SEED;

  task automatic draw(output int unsigned value);
    draws ^= draws << 13;
    draws ^= draws >> 17;
    draws ^= draws << 5;
    value = draws;
  endtask

  // reference clock
  real ref_phase_ps;

  initial begin
    clk_ref = 1'b0;
    #1ps;
    #(ref_phase_ps * 1ps);
    forever #(REF_HALF_PS * 1ps) clk_ref = ~clk_ref;
  end

  // table-driven oscillator, divided by 16
  // each code runs at its frequency at Vtune 0.6 V; a code at 0 Hz, an unknown band or a stop
  // holds fb_clk at its level, polled every nanosecond
  real  table_hz [8];
  bit   fb_stopped;
  bit   fb_unknown;
  logic fb_level;
  real  fb_phase_ps;

  initial begin
    fb_level = 1'b0;
    #1ps;
    #(fb_phase_ps * 1ps);
    forever begin
      if (fb_stopped || $isunknown(band) || table_hz[band] <= 0.0) #1ns;
      else begin
        #(0.5 * DIVIDE / table_hz[band] * 1s);
        fb_level = ~fb_level;
      end
    end
  end

  assign fb_clk = fb_unknown ? 1'bx : fb_level;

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

  function automatic int code_of(logic [2:0] value);
    return $isunknown(value) ? -1 : int'(value);
  endfunction

  function automatic int bit_of(logic value);
    return $isunknown(value) ? -1 : int'(value);
  endfunction

  function automatic bit at_reset_values();
    return band === 3'd3 && hold === 1'b0 && done === 1'b0 && out_of_range === 1'b0;
  endfunction

  // start pulse, driven on the falling edge, away from the edge that samples it
  task automatic pulse_start(input int edges, output realtime started_at);
    @(negedge clk_ref);
    target     = TARGET_BITS'(edges);
    start      = 1'b1;
    started_at = $realtime;
    repeat (START_CYCLES) @(negedge clk_ref);
    start = 1'b0;
  endtask

  // waits for done from a start already given, then watches for a second rise
  task automatic finish(input int rises_before, input realtime started_at, output int rises,
                        output real search_us, output bit timed_out);
    int cycles;
    cycles = START_CYCLES;
    while (done_rises == rises_before && cycles < LIMIT_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end
    timed_out = done_rises == rises_before;
    search_us = timed_out ? 0.0 : (done_at - started_at) / 1us;
    repeat (AFTER_CYCLES) @(posedge clk_ref);
    rises = done_rises - rises_before;
  endtask

  // reset with inputs unknown or drawn, then every output bit sampled on later clk_ref edges
  task automatic unknowns(input int mode, output int count);
    int unsigned value;
    bit unknown [6];
    for (int i = 0; i < 6; i++) unknown[i] = 1'b0;
    rst_n = 1'b1;
    #1ns;
    rst_n = 1'b0;
    if (mode == 0) begin
      start      = 1'bx;
      target     = 'x;
      fb_unknown = 1'b1;
    end else begin
      draw(value);
      start  = value[0];
      target = value[TARGET_BITS:1];
    end
    repeat (RESET_CYCLES) @(posedge clk_ref);
    #(REF_HALF_PS * 0.37ps);
    draw(value);
    start      = 1'b0;
    target     = value[TARGET_BITS-1:0];
    fb_unknown = 1'b0;
    rst_n      = 1'b1;
    repeat (SAMPLES) begin
      @(posedge clk_ref);
      #1ps;
      for (int i = 0; i < 3; i++) if ($isunknown(band[i])) unknown[i] = 1'b1;
      if ($isunknown(hold)) unknown[3] = 1'b1;
      if ($isunknown(done)) unknown[4] = 1'b1;
      if ($isunknown(out_of_range)) unknown[5] = 1'b1;
    end
    count = 0;
    for (int i = 0; i < 6; i++) count += unknown[i];
  endtask

  initial begin
    string plan_name;
    string results_name;
    logic [8*LINE_CHARS-1:0] buffer;
    string line;
    string kind;
    string rest;
    int plan_file;
    int results_file;
    int line_number;
    int fields;
    int first;
    int second;
    int stop;
    int mode;
    int count;
    int rises_before;
    int rises_first;
    int rises_second;
    int unsigned value;
    real delay_ns;
    real search_us;
    real values [8];
    realtime started_at;
    bit timed_out;
    bit reset_ok;

    draw(value);
    ref_phase_ps = real'(value % 1000) / 1000.0 * 2.0 * REF_HALF_PS;
    draw(value);
    fb_phase_ps  = real'(value % 1000) / 1000.0 * 1000.0;
    rst_n        = 1'b1;
    start        = 1'b0;
    target       = '0;
    fb_stopped   = 1'b0;
    fb_unknown   = 1'b0;
    done_rises   = 0;
    for (int i = 0; i < 8; i++) table_hz[i] = 0.0;

    if (!$value$plusargs("plan=%s", plan_name)) $fatal(1, "no +plan=FILE");
    if (!$value$plusargs("results=%s", results_name)) $fatal(1, "no +results=FILE");
    plan_file = $fopen(plan_name, "r");
    if (plan_file == 0) $fatal(1, "cannot read %s", plan_name);
    results_file = $fopen(results_name, "w");
    if (results_file == 0) $fatal(1, "cannot write %s", results_name);

    #1ns;
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk_ref);

    line_number = 0;
    while ($fgets(buffer, plan_file) > 0) begin
      line = string'(buffer);
      line_number++;
      if (line.len() == LINE_CHARS && line[LINE_CHARS-1] != "\n")
        $fatal(1, "%s:%0d: longer than %0d characters", plan_name, line_number, LINE_CHARS - 1);
      if (!blank(line)) begin
        if ($sscanf(line, "%s", kind) != 1) $fatal(1, "%s:%0d: no command", plan_name, line_number);

        // oscillator table, Hz at each code
        if (kind == "bands") begin
          fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %s", kind, values[0], values[1],
                           values[2], values[3], values[4], values[5], values[6], values[7], rest);
          if (fields != 9) $fatal(1, "%s:%0d: expected bands and 8 frequencies", plan_name, line_number);
          for (int i = 0; i < 8; i++) table_hz[i] = values[i];
          $fwrite(results_file, "bands\n");
        end

        // one search, with fb_clk stopped throughout when stop is 1
        else if (kind == "search") begin
          fields = $sscanf(line, "%s %d %d %s", kind, first, stop, rest);
          if (fields != 3) $fatal(1, "%s:%0d: expected search edges stop", plan_name, line_number);
          fb_stopped = stop != 0;
          rises_before = done_rises;
          pulse_start(first, started_at);
          finish(rises_before, started_at, rises_second, search_us, timed_out);
          fb_stopped = 1'b0;
          $fwrite(results_file, "search %0d %0d %0d %0d %0d %.6f %0d 1\n", code_of(band),
                  bit_of(out_of_range), bit_of(hold), 0, rises_second, search_us, timed_out);
        end

        // a second start, or a reset and a second start, delay_ns after the first start
        else if (kind == "restart" || kind == "reset") begin
          fields = $sscanf(line, "%s %d %d %f %s", kind, first, second, delay_ns, rest);
          if (fields != 4 || delay_ns < 0.0)
            $fatal(1, "%s:%0d: expected %s edges edges delay_ns", plan_name, line_number, kind);
          rises_before = done_rises;
          reset_ok = 1'b1;
          fork
            pulse_start(first, started_at);
            #(delay_ns * 1ns);
          join
          if (kind == "reset") begin
            #(REF_HALF_PS * 0.61ps);
            rst_n = 1'b0;
            #1ns;
            reset_ok = at_reset_values();
            #(RESET_HOLD_S * 1s);
            rst_n = 1'b1;
            repeat (RESET_CYCLES) @(posedge clk_ref);
            reset_ok &= at_reset_values();
          end
          rises_first = done_rises - rises_before;
          rises_before = done_rises;
          pulse_start(second, started_at);
          finish(rises_before, started_at, rises_second, search_us, timed_out);
          $fwrite(results_file, "%s %0d %0d %0d %0d %0d %.6f %0d %0d\n", kind, code_of(band),
                  bit_of(out_of_range), bit_of(hold), rises_first, rises_second, search_us,
                  timed_out, reset_ok);
        end

        // unknown outputs after reset, inputs unknown (mode 0) or drawn (mode 1)
        else if (kind == "unknowns") begin
          fields = $sscanf(line, "%s %d %s", kind, mode, rest);
          if (fields != 2) $fatal(1, "%s:%0d: expected unknowns mode", plan_name, line_number);
          unknowns(mode, count);
          $fwrite(results_file, "unknowns %0d\n", count);
        end

        else $fatal(1, "%s:%0d: unknown command %s", plan_name, line_number, kind);
      end
    end
    $fclose(plan_file);
    $fclose(results_file);
    $finish;
  end

endmodule
