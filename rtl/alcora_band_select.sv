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

  // coarse counts are scaled by WINDOW_FINE / WINDOW_COARSE, which must be a power of two
  localparam int SHIFT = $clog2(WINDOW_FINE / WINDOW_COARSE);
  localparam int COUNT_WIDTH = COUNT_BITS + 1 + SHIFT;
  localparam int RATIO_BITS = 10;
  localparam int PRODUCT_WIDTH = COUNT_WIDTH + RATIO_BITS;
  localparam int DIFF_WIDTH = (COUNT_WIDTH > TARGET_BITS ? COUNT_WIDTH : TARGET_BITS) + 1;
  localparam int TIMER_MAX_A = WINDOW_FINE > WINDOW_COARSE ? WINDOW_FINE : WINDOW_COARSE;
  localparam int TIMER_MAX_B = SETTLE_CYCLES + ACK_TIMEOUT;
  localparam int TIMER_MAX = TIMER_MAX_A > TIMER_MAX_B ? TIMER_MAX_A : TIMER_MAX_B;
  localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);

  // boundary ratios in Q0.16, from the model fits at tt, slow and fast, each taken at the middle
  // of the range that keeps both neighbouring bands within Vtune 0.2 to 1.0 V at all three corners
  localparam logic [RATIO_BITS-1:0] END_UP   = 10'd834;
  localparam logic [RATIO_BITS-1:0] END_DOWN = 10'd843;

  function automatic logic [RATIO_BITS-1:0] up_ratio(input logic [2:0] code);
    case (code)
      3'd1:    return 10'd605;
      3'd2:    return 10'd577;
      3'd3:    return 10'd551;
      3'd4:    return 10'd528;
      3'd5:    return 10'd505;
      3'd6:    return 10'd486;
      3'd7:    return 10'd467;
      default: return 10'd0;
    endcase
  endfunction

  function automatic logic [RATIO_BITS-1:0] down_ratio(input logic [2:0] code);
    case (code)
      3'd0:    return 10'd963;
      3'd1:    return 10'd921;
      3'd2:    return 10'd883;
      3'd3:    return 10'd848;
      3'd4:    return 10'd815;
      3'd5:    return 10'd785;
      3'd6:    return 10'd758;
      default: return 10'd0;
    endcase
  endfunction

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    GATE,
    DRAIN,
    DECIDE,
    DECIDE_DOWN,
    WRAP
  } state_t;

  typedef enum logic [1:0] {
    COARSE,
    FINE,
    ENDS
  } phase_t;

  // resets
  logic ref_rst_n;
  logic fb_rst_n;

  alcora_reset_sync ref_reset (
      .clk       (clk_ref),
      .rst_n     (rst_n),
      .rst_n_sync(ref_rst_n)
  );

  alcora_reset_sync fb_reset (
      .clk       (fb_clk),
      .rst_n     (rst_n),
      .rst_n_sync(fb_rst_n)
  );

  // start edge
  // the synchroniser and the edge detector reset high, so a start held high through reset
  // does not begin a search
  logic start_sync;
  logic start_last;
  logic start_edge;

  alcora_sync #(
      .RESET_VALUE(1'b1)
  ) start_synchroniser (
      .clk  (clk_ref),
      .rst_n(ref_rst_n),
      .d    (start),
      .q    (start_sync)
  );

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) start_last <= 1'b1;
    else start_last <= start_sync;
  end

  assign start_edge = start_sync & ~start_last;

  // edge counting in the fb_clk domain
  // crossing: a count that stops before it is read. The gate enters the fb_clk domain through
  // two flops on each edge, the counters run while it is high and hold after it falls, and the
  // synchronised gate returns through two flops as the acknowledge. count_rise and count_fall
  // are read only after the acknowledge has fallen, so they cross as quasi-static buses and
  // need no synchroniser of their own.
  logic                  gate;
  logic                  ack_fb;
  logic                  ack;
  logic [COUNT_BITS-1:0] count_rise;
  logic [COUNT_BITS-1:0] count_fall;

  alcora_band_counter #(
      .COUNT_BITS(COUNT_BITS)
  ) counter (
      .fb_clk    (fb_clk),
      .rst_n     (fb_rst_n),
      .gate      (gate),
      .ack       (ack_fb),
      .count_rise(count_rise),
      .count_fall(count_fall)
  );

  alcora_sync ack_synchroniser (
      .clk  (clk_ref),
      .rst_n(ref_rst_n),
      .d    (ack_fb),
      .q    (ack)
  );

  // search state
  state_t                 state;
  phase_t                 phase;
  logic [2:0]             low;
  logic [2:0]             high;
  logic [TIMER_BITS-1:0]  timer;
  logic                   seen;
  logic                   stalled;
  logic [COUNT_WIDTH-1:0] count;
  logic [TARGET_BITS-1:0] goal;

  logic [COUNT_BITS:0]    edges;
  logic [COUNT_WIDTH-1:0] edges_scaled;
  logic [TIMER_BITS-1:0]  window_last;

  assign edges        = {1'b0, count_rise} + {1'b0, count_fall};
  assign edges_scaled = phase == COARSE ? COUNT_WIDTH'(edges) << SHIFT : COUNT_WIDTH'(edges);
  assign window_last  = phase == COARSE ? TIMER_BITS'(WINDOW_COARSE - 1)
                                        : TIMER_BITS'(WINDOW_FINE - 1);

  // boundary test
  // target * 65536 against count * (65536 +- ratio), with count * 65536 moved to the left so
  // that the multiplier is count by ratio; the test is exact
  logic                         downward;
  logic        [RATIO_BITS-1:0] ratio;
  logic signed [DIFF_WIDTH-1:0] difference;
  logic     [PRODUCT_WIDTH-1:0] product;
  logic                         beyond;

  always_comb begin
    if (state == DECIDE_DOWN) begin
      downward = 1'b1;
      ratio    = down_ratio(band);
    end else if (phase == ENDS) begin
      downward = band != 3'd0;
      ratio    = band == 3'd0 ? END_UP : END_DOWN;
    end else begin
      downward = 1'b0;
      ratio    = up_ratio(band);
    end
  end

  assign difference = downward ? $signed(DIFF_WIDTH'(count)) - $signed(DIFF_WIDTH'(goal))
                               : $signed(DIFF_WIDTH'(goal)) - $signed(DIFF_WIDTH'(count));
  assign product    = PRODUCT_WIDTH'(count) * PRODUCT_WIDTH'(ratio);
  assign beyond     = difference > 0 &&
                      {DIFF_WIDTH'(difference), 16'h0000} > (DIFF_WIDTH + 16)'(product);

  // band after a fine count, and whether it lies at an end of the plane
  logic [2:0] choice;
  logic       choice_at_end;

  always_comb begin
    if (state == DECIDE_DOWN) choice = band != 3'd7 && beyond ? band + 3'd1 : band;
    else choice = band - 3'd1;
    choice_at_end = choice == 3'd0 || choice == 3'd7;
  end

  // search
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state        <= IDLE;
      band         <= 3'd3;
      hold         <= 1'b0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
      gate         <= 1'b0;
    end else if (start_edge) begin
      state        <= SETTLE;
      phase        <= COARSE;
      low          <= 3'd0;
      high         <= 3'd7;
      band         <= 3'd4;
      timer        <= '0;
      goal         <= target;
      hold         <= 1'b1;
      done         <= 1'b0;
      out_of_range <= 1'b0;
      gate         <= 1'b0;
    end else begin
      case (state)
        // band settling, then a wait for the last acknowledge to clear
        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer >= TIMER_BITS'(SETTLE_CYCLES - 1) &&
              (!ack || timer >= TIMER_BITS'(SETTLE_CYCLES + ACK_TIMEOUT - 1))) begin
            state   <= GATE;
            gate    <= 1'b1;
            timer   <= '0;
            seen    <= 1'b0;
            stalled <= ack;
          end
        end

        // counting window
        GATE: begin
          timer <= timer + 1'b1;
          if (ack) seen <= 1'b1;
          else if (!seen && timer >= TIMER_BITS'(ACK_TIMEOUT - 1)) stalled <= 1'b1;
          if (timer == window_last) begin
            state <= DRAIN;
            gate  <= 1'b0;
            timer <= '0;
          end
        end

        // counters held once the acknowledge has fallen; a stopped fb_clk reads as no edges
        DRAIN: begin
          timer <= timer + 1'b1;
          if (ack) seen <= 1'b1;
          if (!stalled && seen && !ack) begin
            state <= DECIDE;
            count <= edges_scaled;
          end else if (stalled || timer >= TIMER_BITS'(ACK_TIMEOUT - 1)) begin
            state <= DECIDE;
            count <= '0;
          end
        end

        DECIDE: begin
          timer <= '0;
          case (phase)
            // binary search from the top code down
            COARSE: begin
              if (beyond) begin
                if (low < band - 3'd1) begin
                  high  <= band - 3'd1;
                  band  <= 3'((4'(low) + 4'(band)) >> 1);
                  state <= SETTLE;
                end else begin
                  band  <= low;
                  phase <= FINE;
                  state <= SETTLE;
                end
              end else begin
                if (band < high) begin
                  low   <= band;
                  band  <= 3'((4'(band) + 4'(high) + 4'd1) >> 1);
                  state <= SETTLE;
                end else begin
                  phase <= FINE;
                  state <= SETTLE;
                end
              end
            end

            // one code up, or else a test one code down
            FINE: begin
              if (band != 3'd0 && beyond) begin
                band  <= choice;
                phase <= ENDS;
                if (choice_at_end) state <= SETTLE;
                else state <= WRAP;
              end else begin
                state <= DECIDE_DOWN;
              end
            end

            // end of the plane
            default: begin
              out_of_range <= beyond;
              state        <= WRAP;
            end
          endcase
        end

        // a band kept at an end reuses its fine count, and one moved to an end is measured
        DECIDE_DOWN: begin
          timer <= '0;
          phase <= ENDS;
          band  <= choice;
          if (!choice_at_end) state <= WRAP;
          else if (choice == band) state <= DECIDE;
          else state <= SETTLE;
        end

        // final band settling
        WRAP: begin
          timer <= timer + 1'b1;
          if (timer >= TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            state <= IDLE;
            hold  <= 1'b0;
            done  <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
