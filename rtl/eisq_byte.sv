// Eisq byte logic

module eisq_byte #(
  parameter int LATENCY_BASE  = 24,
  parameter int LATENCY_COUNT = 16
) (
  input  logic             clk_ser, rst_n,
  output logic [7:0][7:0]  tx_bits,
  input  logic [7:0][15:0] rx_word,
  input  logic             zq_cmp,
  output logic             zq_clk, zq_swap, zq_step,
  output logic [5:0]       pu_code, pd_code,
  output logic [7:0][2:0]  amp_code,
  output logic [7:0][1:0]  ph_code,
  output logic [7:0][5:0]  vref_code,
  output logic [1:0]       dqs_sel,
  output logic [6:0]       dqs_dly,
  input  logic [7:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  output logic [15:0]      reg_rdata,
  input  logic             reg_we,
  output logic             done, fail
);

  localparam int DQ_COUNT = 8;

  // Waits in words of 8 ns: pipeline flush after any code change, ladder settling after a
  // VREF change of more than half the range (at least 150 ns), strobe toggling before a compare
  localparam int FLUSH_WAIT  = 3;
  localparam int VREF_WAIT   = 20;
  localparam int STROBE_WAIT = 8;

  typedef enum logic [3:0] {
    CAUSE_NONE, CAUSE_PU_RAILS, CAUSE_PD_RAILS, CAUSE_PU_TIMEOUT, CAUSE_PD_TIMEOUT,
    CAUSE_NO_EQ, CAUSE_SEARCH_TIMEOUT, CAUSE_NO_SPAN, CAUSE_CENTRE_TIMEOUT,
    CAUSE_NO_VREF, CAUSE_VREF_TIMEOUT, CAUSE_RESET_TIMEOUT
  } cause_t;

  typedef enum logic [2:0] {
    STEP_IDLE, STEP_RESET, STEP_PULLUP, STEP_PULLDOWN, STEP_SEARCH, STEP_CENTRE, STEP_VREF, STEP_DONE
  } step_t;

  typedef enum logic [3:0] {
    IDLE, RESET, ZQ_START, ZQ_RUN, SEARCH_POINT, SEARCH_PAIR, SEARCH_POSITION, SEARCH_END,
    CENTRE_START, CENTRE_POINT, CENTRE_END, VREF_POINT, VREF_END, DONE, FAIL
  } state_t;

  typedef enum logic [1:0] {POINT_WAIT, POINT_COMPARE, POINT_DONE} point_t;

  // Clocks and resets
  logic       word_phase, clk_word;
  logic [1:0] ser_sync, word_sync;
  logic       rst_ser_n, rst_word_n;

  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) ser_sync <= '0;
    else        ser_sync <= {ser_sync[0], 1'b1};
  end
  assign rst_ser_n = ser_sync[1];

  always_ff @(posedge clk_ser or negedge rst_ser_n) begin
    if (!rst_ser_n) word_phase <= 1'b0;
    else            word_phase <= ~word_phase;
  end
  assign clk_word = word_phase;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) word_sync <= '0;
    else        word_sync <= {word_sync[0], 1'b1};
  end
  assign rst_word_n = word_sync[1];

  // Registers
  logic                     ctrl_prbs15, ctrl_zq, ctrl_search, ctrl_centre, ctrl_vref;
  logic                     start, check_restart;
  logic [7:0]               word_limit, compare_limit;
  logic [5:0]               zq_pu, zq_pd, expected;
  logic [1:0]               strobe_coarse;
  logic [6:0]               strobe_fine, strobe_span;
  logic [DQ_COUNT-1:0][2:0] eq_amp;
  logic [DQ_COUNT-1:0][1:0] eq_phase;
  logic [DQ_COUNT-1:0][5:0] vref_set;
  logic [DQ_COUNT-1:0][5:0] window_low, even_low, odd_low;
  logic [DQ_COUNT-1:0][6:0] window_len, even_len, odd_len;

  // Status
  state_t     state;
  step_t      step;
  cause_t     cause;
  logic       busy, clipped;
  logic [3:0] pass_map;
  logic [19:0] step_timer;

  // Point engine
  point_t     point;
  logic [7:0] compared;
  logic [4:0] settle;
  logic       scanning, point_done, checker_load, checker_clear, checker_compare;

  // Scan indices and targets
  logic [1:0] scan_coarse;
  logic [2:0] scan_amp;
  logic [1:0] scan_phase;
  logic [5:0] scan_vref;
  logic [6:0] scan_fine;
  logic [DQ_COUNT-1:0][2:0] target_amp;
  logic [DQ_COUNT-1:0][1:0] target_phase;
  logic [DQ_COUNT-1:0][5:0] target_vref;
  logic [1:0] target_sel;
  logic [6:0] target_dly;
  logic       targets_held, vref_jump;
  logic [DQ_COUNT-1:0][5:0] vref_change;
  logic [4:0] settle_hold, settle_need;

  // Checker results
  logic [DQ_COUNT-1:0]       even_clean, odd_clean, both_clean, constant;
  logic [DQ_COUNT-1:0]       pass_both, pass_even, pass_odd, dead;
  logic [DQ_COUNT-1:0][15:0] sent, errors, bits;
  logic                      enough_words, all_dead, byte_pass;
  logic                      check_clear, check_run;

  // VREF run trackers: kind 0 both slicers, 1 even, 2 odd
  logic [5:0] run_start [DQ_COUNT][3];
  logic [6:0] run_len   [DQ_COUNT][3];
  logic [5:0] best_low  [DQ_COUNT][3];
  logic [6:0] best_len  [DQ_COUNT][3];
  logic [5:0] run_next_start [DQ_COUNT][3];
  logic [6:0] run_next_len   [DQ_COUNT][3];
  logic       run_pass       [DQ_COUNT][3];
  logic       window_lost;

  // Extend each run of passing VREF codes by the point just compared
  logic [DQ_COUNT-1:0] narrow;
  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_runs
    assign run_pass[n][0] = pass_both[n];
    assign run_pass[n][1] = pass_even[n];
    assign run_pass[n][2] = pass_odd[n];
    for (genvar k = 0; k < 3; k++) begin : g_kind
      assign run_next_start[n][k] = (run_len[n][k] == 7'd0) ? scan_vref : run_start[n][k];
      assign run_next_len[n][k]   = run_pass[n][k] ? run_len[n][k] + 7'd1 : 7'd0;
    end
    assign narrow[n] = (best_len[n][0] < 7'd2);
  end
  assign window_lost = |narrow;

  // Best pair of each DQ at the coarse position under search
  logic [2:0] position_amp       [DQ_COUNT];
  logic [1:0] position_phase     [DQ_COUNT];
  logic [5:0] position_low       [DQ_COUNT][3];
  logic [6:0] position_len       [DQ_COUNT][3];
  logic [6:0] position_min, best_min;
  logic [1:0] fine_start;

  // Fine strobe spans
  logic       span_open;
  logic [6:0] span_start, inner_start, edge_start, span_next_start;
  logic [7:0] span_len, inner_len, edge_len, span_next_len;

  // Lengths carry one bit more than the fine code, because a span can hold all 128 codes
  assign span_next_len   = span_open ? span_len + 8'd1 : 8'd1;
  assign span_next_start = span_open ? span_start : scan_fine;

  // ZQ loop
  logic       zq_start, zq_busy, zq_done, zq_fail, zq_seen_busy, zq_last_step;
  logic [1:0] zq_cause;
  logic [5:0] zq_loop_pu, zq_loop_pd;

  zq_loop u_zq (
    .clk(clk_word), .rst_n(rst_word_n), .start(zq_start), .zq_cmp(zq_cmp),
    .zq_clk(zq_clk), .zq_swap(zq_swap), .zq_step(zq_step),
    .pu_code(zq_loop_pu), .pd_code(zq_loop_pd),
    .busy(zq_busy), .done(zq_done), .fail(zq_fail), .cause(zq_cause)
  );

  // Generator, 16:8 stage and checker of each DQ
  logic reload, last_prbs15;

  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_dq
    eisq_prbs #(.SEED(15'h2A50 ^ 15'(n * 9 + 1))) u_prbs (
      .clk(clk_word), .rst_n(rst_word_n), .reload(reload), .prbs15(ctrl_prbs15), .word(sent[n])
    );

    eisq_ser u_ser (
      .clk_ser(clk_ser), .rst_n(rst_ser_n), .word_phase(word_phase), .word(sent[n]), .bits(tx_bits[n])
    );

    eisq_checker #(.LATENCY_BASE(LATENCY_BASE), .LATENCY_COUNT(LATENCY_COUNT)) u_checker (
      .clk(clk_word), .rst_n(rst_word_n), .sent(sent[n]), .incoming(rx_word[n]),
      .load(checker_load), .clear(checker_clear), .compare(checker_compare),
      .check_clear(check_clear), .check(check_run),
      .even_clean(even_clean[n]), .odd_clean(odd_clean[n]), .both_clean(both_clean[n]),
      .constant(constant[n]), .errors(errors[n]), .bits(bits[n])
    );
  end

  // Reload the generators when the order changes, because a PRBS15 state can hold seven zeros
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) last_prbs15 <= 1'b0;
    else             last_prbs15 <= ctrl_prbs15;
  end
  assign reload = start || (ctrl_prbs15 != last_prbs15);

  // Judge a point: enough words, no constant word, and a latency with no error
  assign enough_words = (word_limit != 8'd0) && (compared >= word_limit);
  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_judge
    assign pass_both[n] = enough_words && !constant[n] && both_clean[n];
    assign pass_even[n] = enough_words && !constant[n] && even_clean[n];
    assign pass_odd[n]  = enough_words && !constant[n] && odd_clean[n];
    assign dead[n]      = constant[n] || (!even_clean[n] && !odd_clean[n]);
  end
  assign all_dead  = &dead;
  assign byte_pass = &pass_both;

  // Select the codes under test
  assign scanning = (state == SEARCH_POINT) || (state == CENTRE_POINT) || (state == VREF_POINT);
  always_comb begin : select
    int n;
    target_sel = strobe_coarse;
    target_dly = strobe_fine;
    for (n = 0; n < DQ_COUNT; n++) begin
      target_amp[n]   = eq_amp[n];
      target_phase[n] = eq_phase[n];
      target_vref[n]  = vref_set[n];
    end
    case (state)
      SEARCH_POINT, SEARCH_PAIR, SEARCH_POSITION: begin
        target_sel = scan_coarse;
        target_dly = 7'd0;
        for (n = 0; n < DQ_COUNT; n++) begin
          target_amp[n]   = scan_amp;
          target_phase[n] = scan_phase;
          target_vref[n]  = scan_vref;
        end
      end
      CENTRE_POINT: begin
        target_sel = scan_coarse;
        target_dly = scan_fine;
      end
      VREF_POINT: begin
        for (n = 0; n < DQ_COUNT; n++) target_vref[n] = scan_vref;
      end
      default: ;
    endcase
  end

  logic [DQ_COUNT-1:0] vref_far;
  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_jump
    assign vref_change[n] = (target_vref[n] > vref_code[n]) ? target_vref[n] - vref_code[n]
                                                            : vref_code[n] - target_vref[n];
    assign vref_far[n]    = (vref_change[n] > 6'd32);
  end
  assign vref_jump = |vref_far;

  always_comb begin
    settle_hold = (settle != 5'd0) ? settle - 5'd1 : 5'd0;
    if (target_sel != dqs_sel) settle_need = 5'(STROBE_WAIT);
    else if (vref_jump)        settle_need = 5'(VREF_WAIT);
    else if (!targets_held)    settle_need = 5'(FLUSH_WAIT);
    else                       settle_need = 5'd0;
  end
  assign targets_held = (target_sel == dqs_sel) && (target_dly == dqs_dly) && (target_amp == amp_code)
                     && (target_phase == ph_code) && (target_vref == vref_code);

  // Drive the codes, and start a wait whenever one changes
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      amp_code  <= '0;
      ph_code   <= '0;
      vref_code <= {DQ_COUNT{6'd32}};
      dqs_sel   <= '0;
      dqs_dly   <= '0;
      pu_code   <= 6'd32;
      pd_code   <= 6'd32;
      settle    <= 5'(STROBE_WAIT);
    end else begin
      settle    <= (settle_need > settle_hold) ? settle_need : settle_hold;
      amp_code  <= target_amp;
      ph_code   <= target_phase;
      vref_code <= target_vref;
      dqs_sel   <= target_sel;
      dqs_dly   <= target_dly;
      pu_code   <= (state == ZQ_RUN || state == ZQ_START) ? zq_loop_pu : zq_pu;
      pd_code   <= (state == ZQ_RUN || state == ZQ_START) ? zq_loop_pd : zq_pd;
    end
  end

  // Run one point: wait for the codes to settle, then compare up to the word limit
  assign checker_clear   = (point == POINT_WAIT);
  assign checker_compare = scanning && (point == POINT_COMPARE) && (word_limit != 8'd0) && !all_dead;
  assign point_done      = scanning && (point == POINT_DONE);
  assign checker_load    = check_run || (scanning && word_limit != 8'd0 && (point == POINT_COMPARE
                                     || (point == POINT_WAIT && targets_held && settle == 5'd0)));

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      point    <= POINT_WAIT;
      compared <= '0;
    end else if (!scanning) begin
      point    <= POINT_WAIT;
      compared <= '0;
    end else begin
      case (point)
        POINT_WAIT: begin
          compared <= '0;
          if (targets_held && settle == 5'd0) point <= POINT_COMPARE;
        end
        POINT_COMPARE: begin
          if (!checker_compare) begin
            point <= POINT_DONE;
          end else begin
            compared <= compared + 8'd1;
            if (compared + 8'd1 >= word_limit) point <= POINT_DONE;
          end
        end
        default: point <= POINT_WAIT;
      endcase
    end
  end

  // Pick the fine scan start: the position before the first of the passing run that holds the best one
  always_comb begin
    if (!pass_map[strobe_coarse - 2'd1])      fine_start = strobe_coarse - 2'd1;
    else if (!pass_map[strobe_coarse - 2'd2]) fine_start = strobe_coarse - 2'd2;
    else if (!pass_map[strobe_coarse - 2'd3]) fine_start = strobe_coarse - 2'd3;
    else                                      fine_start = strobe_coarse - 2'd1;
  end

  logic [6:0] least [DQ_COUNT+1];
  assign least[0] = 7'd127;
  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_least
    assign least[n+1] = (position_len[n][0] < least[n]) ? position_len[n][0] : least[n];
  end
  assign position_min = least[DQ_COUNT];

  // Sequencer and register writes
  always_ff @(posedge clk_word or negedge rst_word_n) begin : sequencer
    int n, k;
    if (!rst_word_n) begin
      state         <= IDLE;
      step          <= STEP_IDLE;
      cause         <= CAUSE_NONE;
      busy          <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      clipped       <= 1'b0;
      pass_map      <= '0;
      step_timer    <= '0;
      ctrl_prbs15   <= 1'b0;
      ctrl_zq       <= 1'b1;
      ctrl_search   <= 1'b1;
      ctrl_centre   <= 1'b1;
      ctrl_vref     <= 1'b1;
      start         <= 1'b0;
      check_restart <= 1'b0;
      word_limit    <= 8'd8;
      compare_limit <= 8'd64;
      zq_pu         <= 6'd32;
      zq_pd         <= 6'd32;
      expected      <= 6'd32;
      strobe_coarse <= '0;
      strobe_fine   <= '0;
      strobe_span   <= '0;
      zq_start      <= 1'b0;
      zq_seen_busy  <= 1'b0;
      zq_last_step  <= 1'b0;
      scan_coarse   <= '0;
      scan_amp      <= '0;
      scan_phase    <= '0;
      scan_vref     <= '0;
      scan_fine     <= '0;
      best_min      <= '0;
      span_open     <= 1'b0;
      span_start    <= '0;
      span_len      <= '0;
      inner_start   <= '0;
      inner_len     <= '0;
      edge_start    <= '0;
      edge_len      <= '0;
      for (n = 0; n < DQ_COUNT; n++) begin
        eq_amp[n]         <= '0;
        eq_phase[n]       <= '0;
        vref_set[n]       <= 6'd32;
        window_low[n]     <= '0;
        window_len[n]     <= '0;
        even_low[n]       <= '0;
        even_len[n]       <= '0;
        odd_low[n]        <= '0;
        odd_len[n]        <= '0;
        position_amp[n]   <= '0;
        position_phase[n] <= '0;
        for (k = 0; k < 3; k++) begin
          run_start[n][k]    <= '0;
          run_len[n][k]      <= '0;
          best_low[n][k]     <= '0;
          best_len[n][k]     <= '0;
          position_low[n][k] <= '0;
          position_len[n][k] <= '0;
        end
      end
    end else begin
      start         <= 1'b0;
      check_restart <= 1'b0;
      zq_start      <= 1'b0;

      // Bus writes
      if (reg_we) begin
        case (reg_addr)
          8'h00: begin
            start         <= reg_wdata[0];
            ctrl_prbs15   <= reg_wdata[1];
            ctrl_zq       <= reg_wdata[2];
            ctrl_search   <= reg_wdata[3];
            ctrl_centre   <= reg_wdata[4];
            ctrl_vref     <= reg_wdata[5];
            check_restart <= reg_wdata[6];
          end
          8'h02: begin
            zq_pu <= reg_wdata[5:0];
            zq_pd <= reg_wdata[13:8];
          end
          8'h03: begin
            word_limit    <= reg_wdata[7:0];
            compare_limit <= reg_wdata[15:8];
          end
          8'h04: begin
            strobe_coarse <= reg_wdata[1:0];
            strobe_fine   <= reg_wdata[8:2];
          end
          8'h05: expected <= reg_wdata[5:0];
          default: begin
            for (n = 0; n < DQ_COUNT; n++) begin
              if (reg_addr == 8'(8'h10 + 8 * n)) begin
                eq_amp[n]   <= reg_wdata[2:0];
                eq_phase[n] <= reg_wdata[5:4];
              end
              if (reg_addr == 8'(8'h11 + 8 * n)) vref_set[n] <= reg_wdata[5:0];
            end
          end
        endcase
      end

      // Time each step
      step_timer <= step_timer + 20'd1;
      if (busy && step_timer >= {compare_limit, 12'd0}) begin
        busy  <= 1'b0;
        fail  <= 1'b1;
        state <= FAIL;
        case (step)
          STEP_PULLUP:   cause <= CAUSE_PU_TIMEOUT;
          STEP_PULLDOWN: cause <= CAUSE_PD_TIMEOUT;
          STEP_SEARCH:   cause <= CAUSE_SEARCH_TIMEOUT;
          STEP_CENTRE:   cause <= CAUSE_CENTRE_TIMEOUT;
          STEP_VREF:     cause <= CAUSE_VREF_TIMEOUT;
          default:       cause <= CAUSE_RESET_TIMEOUT;
        endcase
      end else if (start) begin
        state      <= RESET;
        step       <= STEP_RESET;
        step_timer <= '0;
        cause      <= CAUSE_NONE;
        busy       <= 1'b1;
        done       <= 1'b0;
        fail       <= 1'b0;
        clipped    <= 1'b0;
        pass_map   <= '0;
      end else begin
        case (state)

          // Let the strobe toggle before anything is compared
          RESET: begin
            if (settle == 5'd0 && step_timer >= 20'(STROBE_WAIT)) begin
              step_timer <= '0;
              if (ctrl_zq) begin
                state    <= ZQ_START;
                step     <= STEP_PULLUP;
                zq_start <= 1'b1;
              end else begin
                state <= SEARCH_END;
              end
            end
          end

          ZQ_START: begin
            zq_seen_busy <= 1'b0;
            zq_last_step <= 1'b0;
            state        <= ZQ_RUN;
          end

          // Follow the ZQ loop, timing the pull-up and pull-down apart
          ZQ_RUN: begin
            if (zq_busy) zq_seen_busy <= 1'b1;
            zq_last_step <= zq_step;
            if (zq_step && !zq_last_step) begin
              step       <= STEP_PULLDOWN;
              step_timer <= '0;
            end
            if (zq_seen_busy && !zq_busy && (zq_done || zq_fail)) begin
              zq_pu      <= zq_loop_pu;
              zq_pd      <= zq_loop_pd;
              step_timer <= '0;
              if (zq_fail) begin
                busy  <= 1'b0;
                fail  <= 1'b1;
                if (zq_cause == 2'd2) cause <= CAUSE_PD_RAILS;
                else                 cause <= CAUSE_PU_RAILS;
                state <= FAIL;
              end else begin
                state <= SEARCH_END;
              end
            end
          end

          SEARCH_POINT: begin
            if (point_done) begin
              for (n = 0; n < DQ_COUNT; n++)
                for (k = 0; k < 3; k++) begin
                  run_start[n][k] <= run_next_start[n][k];
                  run_len[n][k]   <= run_next_len[n][k];
                  if (run_next_len[n][k] > best_len[n][k]) begin
                    best_low[n][k] <= run_next_start[n][k];
                    best_len[n][k] <= run_next_len[n][k];
                  end
                end
              if (scan_vref == 6'd63) state <= SEARCH_PAIR;
              else                    scan_vref <= scan_vref + 6'd1;
            end
          end

          // Keep the pair with the widest window; the first found wins a tie, so the smaller amplitude
          SEARCH_PAIR: begin
            for (n = 0; n < DQ_COUNT; n++) begin
              if (best_len[n][0] > position_len[n][0]) begin
                position_amp[n]   <= scan_amp;
                position_phase[n] <= scan_phase;
                for (k = 0; k < 3; k++) begin
                  position_low[n][k] <= best_low[n][k];
                  position_len[n][k] <= best_len[n][k];
                end
              end
              for (k = 0; k < 3; k++) begin
                run_len[n][k]  <= '0;
                best_len[n][k] <= '0;
                best_low[n][k] <= '0;
              end
            end
            scan_vref  <= '0;
            scan_phase <= scan_phase + 2'd1;
            if (scan_phase == 2'd3) scan_amp <= scan_amp + 3'd1;
            if (scan_phase == 2'd3 && scan_amp == 3'd7) state <= SEARCH_POSITION;
            else                                        state <= SEARCH_POINT;
          end

          // Rate the position by its worst DQ and keep the best position's codes
          SEARCH_POSITION: begin
            pass_map[scan_coarse] <= (position_min >= 7'd2);
            if (position_min > best_min) begin
              best_min      <= position_min;
              strobe_coarse <= scan_coarse;
              strobe_fine   <= '0;
              for (n = 0; n < DQ_COUNT; n++) begin
                eq_amp[n]     <= position_amp[n];
                eq_phase[n]   <= position_phase[n];
                vref_set[n]   <= centre(position_low[n][0], position_len[n][0]);
                window_low[n] <= position_low[n][0];
                window_len[n] <= position_len[n][0];
                even_low[n]   <= position_low[n][1];
                even_len[n]   <= position_len[n][1];
                odd_low[n]    <= position_low[n][2];
                odd_len[n]    <= position_len[n][2];
              end
            end
            for (n = 0; n < DQ_COUNT; n++)
              for (k = 0; k < 3; k++) position_len[n][k] <= '0;
            scan_coarse <= scan_coarse + 2'd1;
            if (scan_coarse == 2'd3) state <= SEARCH_END;
            else                     state <= SEARCH_POINT;
          end

          // Enter the strobe and equaliser search, or leave it with its verdict
          SEARCH_END: begin
            step_timer <= '0;
            if (step != STEP_SEARCH && ctrl_search) begin
              step        <= STEP_SEARCH;
              state       <= SEARCH_POINT;
              best_min    <= '0;
              scan_coarse <= '0;
              scan_amp    <= '0;
              scan_phase  <= '0;
              scan_vref   <= '0;
              for (n = 0; n < DQ_COUNT; n++)
                for (k = 0; k < 3; k++) begin
                  run_len[n][k]      <= '0;
                  best_len[n][k]     <= '0;
                  position_len[n][k] <= '0;
                end
            end else if (step == STEP_SEARCH && best_min < 7'd2) begin
              busy  <= 1'b0;
              fail  <= 1'b1;
              cause <= CAUSE_NO_EQ;
              state <= FAIL;
            end else begin
              state <= CENTRE_START;
            end
          end

          CENTRE_START: begin
            step_timer <= '0;
            if (ctrl_centre) begin
              step        <= STEP_CENTRE;
              state       <= CENTRE_POINT;
              scan_coarse <= (step == STEP_SEARCH) ? fine_start : strobe_coarse;
              scan_fine   <= '0;
              span_open   <= 1'b0;
              inner_len   <= '0;
              edge_len    <= '0;
            end else begin
              state <= CENTRE_END;
            end
          end

          // Track passing spans of the whole byte; a span touching code 0 or 127 is clipped
          CENTRE_POINT: begin
            if (point_done) begin
              if (byte_pass) begin
                span_open  <= 1'b1;
                span_start <= span_next_start;
                span_len   <= span_next_len;
                if (scan_fine == 7'd127 && span_next_len > edge_len) begin
                  edge_start <= span_next_start;
                  edge_len   <= span_next_len;
                end
              end else begin
                span_open <= 1'b0;
                if (span_open && span_start == 7'd0) begin
                  if (span_len > edge_len) begin
                    edge_start <= span_start;
                    edge_len   <= span_len;
                  end
                end else if (span_open && span_len > inner_len) begin
                  inner_start <= span_start;
                  inner_len   <= span_len;
                end
              end
              if (scan_fine == 7'd127) state <= CENTRE_END;
              else                     scan_fine <= scan_fine + 7'd1;
            end
          end

          CENTRE_END: begin
            step_timer <= '0;
            if (step == STEP_CENTRE) begin
              strobe_coarse <= scan_coarse;
              if (inner_len != 8'd0) begin
                strobe_fine <= inner_start + 7'((inner_len - 8'd1) >> 1);
                strobe_span <= inner_len[6:0];
              end else if (edge_len != 8'd0) begin
                strobe_fine <= edge_start + 7'((edge_len - 8'd1) >> 1);
                strobe_span <= edge_len[7] ? 7'd127 : edge_len[6:0];
                clipped     <= 1'b1;
              end
            end
            if (step == STEP_CENTRE && inner_len == 8'd0 && edge_len == 8'd0) begin
              busy  <= 1'b0;
              fail  <= 1'b1;
              cause <= CAUSE_NO_SPAN;
              state <= FAIL;
            end else if (ctrl_vref) begin
              step      <= STEP_VREF;
              state     <= VREF_POINT;
              scan_vref <= '0;
              for (n = 0; n < DQ_COUNT; n++)
                for (k = 0; k < 3; k++) begin
                  run_len[n][k]  <= '0;
                  best_len[n][k] <= '0;
                end
            end else begin
              state <= DONE;
            end
          end

          VREF_POINT: begin
            if (point_done) begin
              for (n = 0; n < DQ_COUNT; n++)
                for (k = 0; k < 3; k++) begin
                  run_start[n][k] <= run_next_start[n][k];
                  run_len[n][k]   <= run_next_len[n][k];
                  if (run_next_len[n][k] > best_len[n][k]) begin
                    best_low[n][k] <= run_next_start[n][k];
                    best_len[n][k] <= run_next_len[n][k];
                  end
                end
              if (scan_vref == 6'd63) state <= VREF_END;
              else                    scan_vref <= scan_vref + 6'd1;
            end
          end

          // Re-centre VREF on each DQ's own window
          VREF_END: begin
            for (n = 0; n < DQ_COUNT; n++) begin
              vref_set[n]   <= centre(best_low[n][0], best_len[n][0]);
              window_low[n] <= best_low[n][0];
              window_len[n] <= best_len[n][0];
              even_low[n]   <= best_low[n][1];
              even_len[n]   <= best_len[n][1];
              odd_low[n]    <= best_low[n][2];
              odd_len[n]    <= best_len[n][2];
            end
            step_timer <= '0;
            if (window_lost) begin
              busy  <= 1'b0;
              fail  <= 1'b1;
              cause <= CAUSE_NO_VREF;
              state <= FAIL;
            end else begin
              state <= DONE;
            end
          end

          DONE: begin
            if (busy) begin
              busy <= 1'b0;
              done <= 1'b1;
              step <= STEP_DONE;
            end
          end

          default: ;
        endcase
      end
    end
  end


  function automatic logic [5:0] centre(input logic [5:0] low, input logic [6:0] length);
    return (length == 7'd0) ? low : 6'(7'(low) + ((length - 7'd1) >> 1));
  endfunction

  // Restart the continuous check whenever training stops or on request
  logic was_busy;
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) was_busy <= 1'b0;
    else             was_busy <= busy;
  end
  assign check_clear = check_restart || (was_busy && !busy) || start;
  assign check_run   = !busy;

  // Read back
  function automatic logic [15:0] window(input logic [5:0] low, input logic [6:0] length);
    return (length == 7'd0) ? 16'h8000 : {2'b00, 6'(7'(low) + length - 7'd1), 2'b00, low};
  endfunction

  function automatic logic [7:0] offset(input logic [5:0] low, input logic [6:0] length,
                                        input logic [5:0] centre_code);
    return (length == 7'd0) ? 8'h80 : 8'(8'(low) + 8'(low) + 8'(length) - 8'd1 - {1'b0, centre_code, 1'b0});
  endfunction

  logic [7:0] lane_offset;
  logic [2:0] lane;
  assign lane_offset = reg_addr - 8'h10;
  assign lane        = lane_offset[5:3];

  always_ff @(posedge clk_word or negedge rst_word_n) begin : read_back
    if (!rst_word_n) begin
      reg_rdata <= '0;
    end else begin
      reg_rdata <= '0;
      case (reg_addr)
        8'h00: reg_rdata <= {10'd0, ctrl_vref, ctrl_centre, ctrl_search, ctrl_zq, ctrl_prbs15, 1'b0};
        8'h01: reg_rdata <= {1'b0, pass_map, step, cause, clipped, busy, fail, done};
        8'h02: reg_rdata <= {2'b00, zq_pd, 2'b00, zq_pu};
        8'h03: reg_rdata <= {compare_limit, word_limit};
        8'h04: reg_rdata <= {strobe_span, strobe_fine, strobe_coarse};
        8'h05: reg_rdata <= {10'd0, expected};
        default: begin
          if (lane_offset < 8'h40) begin
            case (lane_offset[2:0])
              3'd0: reg_rdata <= {10'd0, eq_phase[lane], 1'b0, eq_amp[lane]};
              3'd1: reg_rdata <= {10'd0, vref_set[lane]};
              3'd2: reg_rdata <= window(window_low[lane], window_len[lane]);
              3'd3: reg_rdata <= window(even_low[lane], even_len[lane]);
              3'd4: reg_rdata <= window(odd_low[lane], odd_len[lane]);
              3'd5: reg_rdata <= {offset(odd_low[lane], odd_len[lane], expected),
                                  offset(even_low[lane], even_len[lane], expected)};
              3'd6: reg_rdata <= errors[lane];
              default: reg_rdata <= bits[lane];
            endcase
          end
        end
      endcase
    end
  end

endmodule
