// Point engine and code drive

module eisq_point
  import eisq_pkg::*;
#(
  parameter int DQ_COUNT = 8
) (
  input  logic                     clk, rst_n,

  // Sequencer
  input  logic [4:0]               state,
  output logic                     settled, point_done,

  // Codes under test
  input  logic [1:0]               scan_coarse,
  input  logic [2:0]               scan_amp,
  input  logic [1:0]               scan_phase,
  input  logic [5:0]               scan_vref,
  input  logic [6:0]               scan_fine,
  input  logic                     rate_apply,
  input  logic [1:0]               rate_coarse,
  input  logic [DQ_COUNT-1:0][2:0] position_amp,
  input  logic [DQ_COUNT-1:0][1:0] position_phase,
  input  logic [DQ_COUNT-1:0][5:0] position_vref,
  input  logic [DQ_COUNT-1:0][2:0] rate_base,
  input  logic [6:0]               rate_fine,

  // Registers
  input  logic [1:0]               strobe_coarse,
  input  logic [6:0]               strobe_fine,
  input  logic [DQ_COUNT-1:0][2:0] eq_amp,
  input  logic [DQ_COUNT-1:0][1:0] eq_phase,
  input  logic [DQ_COUNT-1:0][5:0] vref_set,
  input  logic [5:0]               zq_pu, zq_pd, zq_loop_pu, zq_loop_pd,
  input  logic [7:0]               word_limit,
  input  logic                     limit_set,

  // Checkers
  input  logic                     check_run,
  input  logic [DQ_COUNT-1:0]      even_clean, odd_clean, both_clean, constant,
  output logic                     checker_load, checker_clear, checker_compare,
  output logic [DQ_COUNT-1:0]      pass_both, pass_even, pass_odd,
  output logic                     byte_pass,

  // Codes to the PHY
  output logic [DQ_COUNT-1:0][2:0] amp_code,
  output logic [DQ_COUNT-1:0][1:0] ph_code,
  output logic [DQ_COUNT-1:0][5:0] vref_code,
  output logic [1:0]               dqs_sel,
  output logic [6:0]               dqs_dly,
  output logic [5:0]               pu_code, pd_code
);

  // Waits in words of 8 ns: pipeline flush after any code change, ladder settling after a
  // VREF change of more than half the range (at least 150 ns), strobe toggling before a compare
  localparam int FLUSH_WAIT  = 3;
  localparam int VREF_WAIT   = 20;
  localparam int STROBE_WAIT = 8;

  typedef enum logic [1:0] {POINT_WAIT, POINT_COMPARE, POINT_DONE} point_t;

  point_t     point;
  logic [7:0] compared;
  logic [4:0] settle, settle_hold, settle_need;
  logic       scanning, waited, waited_long, wait_over, point_compare;
  logic       targets_held, strobe_moved, vref_far_moved, held_seen, strobe_seen, vref_far_seen;
  logic       enough_words, all_dead;
  logic [DQ_COUNT-1:0] dead;

  logic [DQ_COUNT-1:0][2:0] target_amp;
  logic [DQ_COUNT-1:0][1:0] target_phase;
  logic [DQ_COUNT-1:0][5:0] target_vref;
  logic [1:0]               target_sel;
  logic [6:0]               target_dly;
  logic [DQ_COUNT-1:0][6:0] vref_change;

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
  assign scanning = (state == SEARCH_POINT) || (state == CENTRE_POINT) || (state == RATE_POINT)
                 || (state == VREF_POINT);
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
      RATE_POINT, RATE_INSTANT, RATE_PAIR: begin
        target_dly = rate_fine;
        for (n = 0; n < DQ_COUNT; n++) begin
          target_amp[n]   = rate_base[n] + scan_amp;
          target_phase[n] = scan_phase;
          target_vref[n]  = scan_vref;
        end
      end
      // The rating of the last position is applied on this word, so its codes are the targets
      SEARCH_END: begin
        if (rate_apply) begin
          target_sel = rate_coarse;
          target_dly = 7'd0;
          for (n = 0; n < DQ_COUNT; n++) begin
            target_amp[n]   = position_amp[n];
            target_phase[n] = position_phase[n];
            target_vref[n]  = position_vref[n];
          end
        end
      end
      default: ;
    endcase
  end

  // Each code as it was a word ago. A target that changed on a word is in the codes on the next,
  // where comparing the codes with these registers finds the change from registers alone,
  // without the target selection in the path; the verdicts are registered once more, so the
  // point engine sees a change two words after it
  logic [DQ_COUNT-1:0][2:0] amp_before;
  logic [DQ_COUNT-1:0][1:0] phase_before;
  logic [DQ_COUNT-1:0][5:0] vref_before;
  logic [1:0]               sel_before;
  logic [6:0]               dly_before;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      amp_before   <= '0;
      phase_before <= '0;
      vref_before  <= {DQ_COUNT{6'd32}};
      sel_before   <= '0;
      dly_before   <= '0;
    end else begin
      amp_before   <= amp_code;
      phase_before <= ph_code;
      vref_before  <= vref_code;
      sel_before   <= dqs_sel;
      dly_before   <= dqs_dly;
    end
  end

  logic [DQ_COUNT-1:0] vref_far;
  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_jump
    // One signed difference, outside -32 to +32: a change of more than half the range
    assign vref_change[n] = 7'(vref_code[n]) - 7'(vref_before[n]);
    assign vref_far[n]    = $signed(vref_change[n]) > 7'sd32 || $signed(vref_change[n]) < -7'sd32;
  end

  assign targets_held   = (dqs_sel == sel_before) && (dqs_dly == dly_before) && (amp_code == amp_before)
                       && (ph_code == phase_before) && (vref_code == vref_before);
  assign strobe_moved   = (dqs_sel != sel_before);
  assign vref_far_moved = |vref_far;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_seen     <= 1'b1;
      strobe_seen   <= 1'b0;
      vref_far_seen <= 1'b0;
    end else begin
      held_seen     <= targets_held;
      strobe_seen   <= strobe_moved;
      vref_far_seen <= vref_far_moved;
    end
  end

  // The point engine sees a change two words after it, so each wait is loaded two words
  // shorter and ends on the same word as the wait it stands for
  always_comb begin
    settle_hold = (settle != 5'd0) ? settle - 5'd1 : 5'd0;
    if (strobe_seen)        settle_need = 5'(STROBE_WAIT - 2);
    else if (vref_far_seen) settle_need = 5'(VREF_WAIT - 2);
    else if (!held_seen)    settle_need = 5'(FLUSH_WAIT - 2);
    else                    settle_need = 5'd0;
  end
  assign settled = (settle == 5'd0);

  // Drive the codes, and start a wait whenever one changes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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
  // A point stops once every slicer of every DQ has failed. The checkers' own flags are left out
  // of that stop, because a byte with every slicer failed stays so whatever more it compares,
  // which keeps the wide compare out of the enables of their flags. The enable comes from
  // registers alone, without the state decode of `scanning`, because it reaches the 65 flags of
  // each of the eight checkers and the decode put the slow corner's worst setup path on it. The
  // point register is in POINT_COMPARE only on a word after a scanning word; if the state leaves
  // scanning on that word (a time-out or a start), the flags take one more word but are read
  // only at the end of a point, and the point register's POINT_WAIT clears them on the next word
  assign checker_compare = (point == POINT_COMPARE) && limit_set;
  assign point_compare   = scanning && checker_compare && !all_dead;
  assign point_done      = scanning && (point == POINT_DONE);
  assign wait_over       = (point == POINT_WAIT) && waited_long && held_seen && settled;
  // The words that the checkers will compare next; the logic no longer gates anything on this,
  // but a bench can answer only these words with a model
  assign checker_load    = check_run || (scanning && limit_set && (point == POINT_COMPARE || wait_over));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      point       <= POINT_WAIT;
      compared    <= '0;
      waited      <= 1'b0;
      waited_long <= 1'b0;
    end else if (!scanning) begin
      point       <= POINT_WAIT;
      compared    <= '0;
      waited      <= 1'b0;
      waited_long <= 1'b0;
    end else begin
      // Targets change only on the first word of a wait, which the point engine sees two words
      // later, so a wait lasts at least three words
      waited      <= (point == POINT_WAIT);
      waited_long <= waited && (point == POINT_WAIT);
      case (point)
        POINT_WAIT: begin
          compared <= '0;
          if (wait_over) point <= POINT_COMPARE;
        end
        POINT_COMPARE: begin
          if (!point_compare) begin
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

endmodule
