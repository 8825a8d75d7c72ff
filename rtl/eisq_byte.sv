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

  // Clocks and resets
  logic       word_phase, clk_word;
  logic [1:0] ser_sync, word_sync;
  logic       rst_ser_n, rst_word_n;

  // The serial synchroniser asserts with rst_n and releases on clk_ser. The word synchroniser
  // takes its reset from the serial one's output, not from rst_n: the word clock stands still
  // while the divider is held, and a flop output changes even when rst_n was low from the start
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

  always_ff @(posedge clk_word or negedge rst_ser_n) begin
    if (!rst_ser_n) word_sync <= '0;
    else            word_sync <= {word_sync[0], 1'b1};
  end
  assign rst_word_n = word_sync[1];

  // Keep step and checker_load at this level, because the cocotb harness reads them by name
  // here, as it does clk_word

  // Registers
  logic                     ctrl_prbs15, ctrl_zq, ctrl_search, ctrl_centre, ctrl_vref;
  logic                     start, check_restart;
  logic [7:0]               word_limit, compare_limit;
  logic                     limit_set;
  logic [5:0]               zq_pu, zq_pd, expected;
  logic [2:0]               check_dq;
  logic [1:0]               strobe_coarse;
  logic [6:0]               strobe_fine, strobe_span;
  logic [DQ_COUNT-1:0][2:0] eq_amp;
  logic [DQ_COUNT-1:0][1:0] eq_phase;
  logic [DQ_COUNT-1:0][5:0] vref_set;
  logic [DQ_COUNT-1:0][5:0] window_low, even_low, odd_low;
  logic [DQ_COUNT-1:0][6:0] window_len, even_len, odd_len;

  // Sequencer, whose state and step (state_t and step_t of eisq_pkg) the other blocks decode
  logic [4:0] state;
  logic [2:0] step;
  logic [3:0] cause, pass_map;
  logic       busy, clipped, rate_next, vref_next;
  logic [1:0] scan_coarse;
  logic [2:0] scan_amp;
  logic [1:0] scan_phase;
  logic [5:0] scan_vref;
  logic [6:0] scan_fine;
  logic [2:0] scan_instant;

  // Search
  logic                     rate_pending, rate_pass, rate_apply, no_eq;
  logic [1:0]               rate_coarse;
  logic [DQ_COUNT-1:0][2:0] position_amp;
  logic [DQ_COUNT-1:0][1:0] position_phase;
  logic [DQ_COUNT-1:0][5:0] position_vref, position_low;
  logic [DQ_COUNT-1:0][6:0] position_len;
  logic                     span_found, span_clipped;
  logic [6:0]               span_fine, span_width;
  logic [DQ_COUNT-1:0][5:0] best_centre, best_low_both, best_low_even, best_low_odd;
  logic [DQ_COUNT-1:0][6:0] best_len_both, best_len_even, best_len_odd;
  logic                     window_lost;
  logic [DQ_COUNT-1:0][2:0] rate_base, rated_amp;
  logic [DQ_COUNT-1:0][1:0] rated_phase;
  logic [DQ_COUNT-1:0][5:0] rated_vref;
  logic [6:0]               rate_fine;

  // Point engine and checkers
  logic                      settled, point_done, checker_load, checker_clear, checker_compare;
  logic [DQ_COUNT-1:0]       even_clean, odd_clean, both_clean, constant;
  logic [DQ_COUNT-1:0]       pass_both, pass_even, pass_odd;
  logic                      byte_pass;
  logic [DQ_COUNT-1:0][15:0] sent;
  logic [15:0]               errors, bits;
  logic                      check_clear, check_run;

  // ZQ loop
  logic       zq_start, zq_busy, zq_done, zq_fail, zq_finished;
  logic [1:0] zq_cause;
  logic [5:0] zq_loop_pu, zq_loop_pd;

  zq_loop u_zq (
    .clk(clk_word), .rst_n(rst_word_n), .start(zq_start), .zq_cmp(zq_cmp),
    .zq_clk(zq_clk), .zq_swap(zq_swap), .zq_step(zq_step),
    .pu_code(zq_loop_pu), .pd_code(zq_loop_pd),
    .busy(zq_busy), .done(zq_done), .fail(zq_fail), .cause(zq_cause)
  );

  // Generator, 16:8 stage and checker of each DQ
  localparam int WINDOW     = LATENCY_COUNT + 7;
  logic reload, last_prbs15;
  logic [DQ_COUNT-1:0][WINDOW-1:0]     window_even, window_odd;
  logic [DQ_COUNT-1:0][7:0]            received_even, received_odd;

  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_dq
    eisq_prbs #(.SEED(15'h2A50 ^ 15'(n * 9 + 1))) u_prbs (
      .clk(clk_word), .rst_n(rst_word_n), .reload(reload), .prbs15(ctrl_prbs15), .word(sent[n])
    );

    eisq_ser u_ser (
      .clk_ser(clk_ser), .rst_n(rst_ser_n), .word(sent[n]), .bits(tx_bits[n])
    );

    eisq_checker #(.LATENCY_BASE(LATENCY_BASE), .LATENCY_COUNT(LATENCY_COUNT)) u_checker (
      .clk(clk_word), .rst_n(rst_word_n), .sent(sent[n]), .incoming(rx_word[n]),
      .clear(checker_clear), .compare(checker_compare),
      .even_clean(even_clean[n]), .odd_clean(odd_clean[n]), .both_clean(both_clean[n]),
      .constant(constant[n]),
      .window_even(window_even[n]), .window_odd(window_odd[n]),
      .received_even(received_even[n]), .received_odd(received_odd[n])
    );
  end

  // One continuous counter for the byte, on the DQ that CHECK_DQ names
  eisq_count #(.DQ_COUNT(DQ_COUNT), .LATENCY_COUNT(LATENCY_COUNT)) u_count (
    .clk(clk_word), .rst_n(rst_word_n), .clear(check_clear), .check(check_run), .dq(check_dq),
    .window_even(window_even), .window_odd(window_odd),
    .received_even(received_even), .received_odd(received_odd), .errors(errors), .bits(bits)
  );

  // Reload the generators when the order changes, because a PRBS15 state can hold seven zeros
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) last_prbs15 <= 1'b0;
    else             last_prbs15 <= ctrl_prbs15;
  end
  assign reload = start || (ctrl_prbs15 != last_prbs15);

  // Restart the continuous check whenever training stops or on request
  logic was_busy;
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) was_busy <= 1'b0;
    else             was_busy <= busy;
  end
  assign check_clear = check_restart || (was_busy && !busy) || start;
  assign check_run   = !busy;

  // Blocks of the word logic
  eisq_regs #(.DQ_COUNT(DQ_COUNT)) u_regs (
    .clk(clk_word), .rst_n(rst_word_n), .state, .step, .reg_addr, .reg_wdata, .reg_we,
    .rate_apply, .rate_coarse, .position_amp, .position_phase, .position_vref, .position_low, .position_len,
    .zq_finished, .zq_loop_pu, .zq_loop_pd,
    .scan_coarse, .span_found, .span_fine, .span_width,
    .rated_amp, .rated_phase, .rated_vref,
    .best_centre, .best_low_both, .best_low_even, .best_low_odd,
    .best_len_both, .best_len_even, .best_len_odd,
    .ctrl_prbs15, .ctrl_zq, .ctrl_search, .ctrl_centre, .ctrl_vref, .start, .check_restart,
    .word_limit, .compare_limit, .limit_set, .zq_pu, .zq_pd, .expected, .check_dq,
    .strobe_coarse, .strobe_fine, .strobe_span, .eq_amp, .eq_phase, .vref_set,
    .window_low, .even_low, .odd_low, .window_len, .even_len, .odd_len
  );

  eisq_sequencer u_sequencer (
    .clk(clk_word), .rst_n(rst_word_n),
    .start, .ctrl_zq, .ctrl_search, .ctrl_centre, .ctrl_vref, .compare_limit, .strobe_coarse,
    .zq_busy, .zq_done, .zq_fail, .zq_step, .zq_cause, .zq_start, .zq_finished,
    .settled, .point_done,
    .rate_pending, .rate_pass, .no_eq, .span_found, .span_clipped, .window_lost, .rate_coarse, .rate_next,
    .vref_next,
    .scan_coarse, .scan_amp, .scan_phase, .scan_vref, .scan_fine, .scan_instant,
    .state(state), .step(step), .cause, .busy, .done, .fail, .clipped, .pass_map
  );

  eisq_search #(.DQ_COUNT(DQ_COUNT)) u_search (
    .clk(clk_word), .rst_n(rst_word_n),
    .state, .step, .ctrl_search, .ctrl_centre, .rate_next, .vref_next, .point_done,
    .scan_coarse, .scan_amp, .scan_phase, .scan_vref, .scan_fine,
    .pass_both, .pass_even, .pass_odd, .byte_pass,
    .scan_instant, .eq_amp, .eq_phase, .vref_set, .strobe_fine, .strobe_span,
    .rate_base, .rated_amp, .rated_phase, .rated_vref, .rate_fine,
    .rate_pending, .rate_pass, .rate_apply, .no_eq, .rate_coarse,
    .position_amp, .position_phase, .position_vref, .position_low, .position_len,
    .span_found, .span_clipped, .span_fine, .span_width,
    .best_centre, .best_low_both, .best_low_even, .best_low_odd,
    .best_len_both, .best_len_even, .best_len_odd, .window_lost
  );

  eisq_point #(.DQ_COUNT(DQ_COUNT)) u_point (
    .clk(clk_word), .rst_n(rst_word_n),
    .state, .settled, .point_done,
    .scan_coarse, .scan_amp, .scan_phase, .scan_vref, .scan_fine,
    .rate_apply, .rate_coarse, .position_amp, .position_phase, .position_vref, .rate_base, .rate_fine,
    .strobe_coarse, .strobe_fine, .eq_amp, .eq_phase, .vref_set,
    .zq_pu, .zq_pd, .zq_loop_pu, .zq_loop_pd, .word_limit, .limit_set,
    .check_run, .even_clean, .odd_clean, .both_clean, .constant,
    .checker_load, .checker_clear, .checker_compare, .pass_both, .pass_even, .pass_odd, .byte_pass,
    .amp_code, .ph_code, .vref_code, .dqs_sel, .dqs_dly, .pu_code, .pd_code
  );

  eisq_read #(.DQ_COUNT(DQ_COUNT)) u_read (
    .clk(clk_word), .rst_n(rst_word_n), .reg_addr, .reg_rdata,
    .ctrl_prbs15, .ctrl_zq, .ctrl_search, .ctrl_centre, .ctrl_vref, .word_limit, .compare_limit,
    .zq_pu, .zq_pd, .expected, .check_dq, .strobe_coarse, .strobe_fine, .strobe_span,
    .eq_amp, .eq_phase, .vref_set, .window_low, .even_low, .odd_low, .window_len, .even_len, .odd_len,
    .pass_map, .step, .cause, .clipped, .busy, .fail, .done, .errors, .bits
  );

endmodule
