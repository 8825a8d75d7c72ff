// Training sequencer

module eisq_sequencer
  import eisq_pkg::*;
(
  input  logic        clk, rst_n,

  // Registers
  input  logic        start, ctrl_zq, ctrl_search, ctrl_centre, ctrl_vref,
  input  logic [7:0]  compare_limit,
  input  logic [1:0]  strobe_coarse,

  // ZQ loop
  input  logic        zq_busy, zq_done, zq_fail, zq_step,
  input  logic [1:0]  zq_cause,
  output logic        zq_start, zq_finished,

  // Point engine
  input  logic        settled, point_done,

  // Search
  input  logic        rate_pending, rate_pass, no_eq, span_found, span_clipped, window_lost,
  input  logic [1:0]  rate_coarse,
  output logic        rate_next, vref_next,

  // Scan indices
  output logic [1:0]  scan_coarse,
  output logic [2:0]  scan_amp,
  output logic [1:0]  scan_phase,
  output logic [5:0]  scan_vref,
  output logic [6:0]  scan_fine,
  output logic [2:0]  scan_instant,

  // State and status
  output state_t      state,
  output step_t       step,
  output logic [3:0]  cause,
  output logic        busy, done, fail, clipped,
  output logic [3:0]  pass_map
);

  // Strobe toggling before a compare, in words of 8 ns
  localparam int STROBE_WAIT = 8;

  typedef enum logic [3:0] {
    CAUSE_NONE, CAUSE_PU_RAILS, CAUSE_PD_RAILS, CAUSE_PU_TIMEOUT, CAUSE_PD_TIMEOUT,
    CAUSE_NO_EQ, CAUSE_SEARCH_TIMEOUT, CAUSE_NO_SPAN, CAUSE_CENTRE_TIMEOUT,
    CAUSE_NO_VREF, CAUSE_VREF_TIMEOUT, CAUSE_RESET_TIMEOUT
  } cause_t;

  // The search finds the coarse position and each DQ's amplitude code at one phase code, in the
  // middle of its range; the rating then tries every phase code at the centred strobe
  localparam logic [1:0] SEARCH_PHASE = 2'd2;

  // Strobe instants at which each equaliser pair is rated
  localparam int INSTANTS = 5;

  logic [19:0] step_timer;
  logic        timed_out, timer_fresh;
  logic        zq_seen_busy, zq_last_step;
  logic [1:0]  fine_start;
  logic        searched, rated;    // this training ran the search, and rated its pairs
  logic        vref_done;          // this training re-centred VREF

  // The first centring after a search goes on to rate the equaliser pairs at the centred strobe
  assign rate_next = searched && !rated && ctrl_search;

  // A centring goes on to re-centre VREF once; the centring after the VREF step ends training,
  // so that the strobe is centred at the VREF codes that training leaves
  assign vref_next = ctrl_vref && !vref_done;

  // The ZQ loop has ended, so the register block keeps its codes
  assign zq_finished = zq_seen_busy && !zq_busy && (zq_done || zq_fail);

  // The step time-out, compared a word ahead so that its 20-bit compare ends in a flop: the
  // timer will have reached the limit on the next word unless the sequencer clears it, which
  // timer_fresh marks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) timed_out <= 1'b0;
    else        timed_out <= (21'(step_timer) + 21'd1 >= {1'b0, compare_limit, 12'd0});
  end

  // Pick the fine scan start: the position before the first of the passing run that holds the best one
  always_comb begin
    if (!pass_map[strobe_coarse - 2'd1])      fine_start = strobe_coarse - 2'd1;
    else if (!pass_map[strobe_coarse - 2'd2]) fine_start = strobe_coarse - 2'd2;
    else if (!pass_map[strobe_coarse - 2'd3]) fine_start = strobe_coarse - 2'd3;
    else                                      fine_start = strobe_coarse - 2'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin : steps
    if (!rst_n) begin
      state        <= IDLE;
      step         <= STEP_IDLE;
      cause        <= CAUSE_NONE;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      clipped      <= 1'b0;
      pass_map     <= '0;
      step_timer   <= '0;
      timer_fresh  <= 1'b1;
      zq_start     <= 1'b0;
      zq_seen_busy <= 1'b0;
      zq_last_step <= 1'b0;
      scan_coarse  <= '0;
      scan_amp     <= '0;
      scan_phase   <= '0;
      scan_vref    <= '0;
      scan_fine    <= '0;
      scan_instant <= '0;
      searched     <= 1'b0;
      rated        <= 1'b0;
      vref_done    <= 1'b0;
    end else begin
      zq_start <= 1'b0;

      // Mark the position rated on the last word
      if (rate_pending) pass_map[rate_coarse] <= rate_pass;

      // Time each step
      step_timer  <= step_timer + 20'd1;
      timer_fresh <= 1'b0;

      case (state)

        // Let the strobe toggle before anything is compared
        RESET: begin
          if (settled && step_timer >= 20'(STROBE_WAIT)) begin
            step_timer <= '0;
            timer_fresh <= 1'b1;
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
            timer_fresh <= 1'b1;
          end
          if (zq_seen_busy && !zq_busy && (zq_done || zq_fail)) begin
            step_timer <= '0;
            timer_fresh <= 1'b1;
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
            if (scan_vref == 6'd63) state <= SEARCH_PAIR;
            else                    scan_vref <= scan_vref + 6'd1;
          end
        end

        // The search keeps the pair; step to the next amplitude code
        SEARCH_PAIR: begin
          scan_vref <= '0;
          scan_amp  <= scan_amp + 3'd1;
          if (scan_amp == 3'd7) state <= SEARCH_POSITION;
          else                  state <= SEARCH_POINT;
        end

        // The search rates the position; step to the next one
        SEARCH_POSITION: begin
          scan_coarse <= scan_coarse + 2'd1;
          if (scan_coarse == 2'd3) state <= SEARCH_END;
          else                     state <= SEARCH_POINT;
        end

        // Enter the strobe and equaliser search, or leave it with its verdict
        SEARCH_END: begin
          step_timer <= '0;
          timer_fresh <= 1'b1;
          if (step != STEP_SEARCH && ctrl_search) begin
            step        <= STEP_SEARCH;
            state       <= SEARCH_POINT;
            searched    <= 1'b1;
            scan_coarse <= '0;
            scan_amp    <= '0;
            scan_phase  <= SEARCH_PHASE;
            scan_vref   <= '0;
          end else if (step == STEP_SEARCH && no_eq) begin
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
          timer_fresh <= 1'b1;
          if (ctrl_centre) begin
            step        <= STEP_CENTRE;
            state       <= CENTRE_POINT;
            // A centring after the rating scans from the position of the first one
            scan_coarse <= (step == STEP_SEARCH && !rated) ? fine_start : strobe_coarse;
            scan_fine   <= '0;
          end else begin
            state <= CENTRE_END;
          end
        end

        CENTRE_POINT: begin
          if (point_done) begin
            if (scan_fine == 7'd127) state <= CENTRE_END;
            else                     scan_fine <= scan_fine + 7'd1;
          end
        end

        CENTRE_END: begin
          step_timer <= '0;
          timer_fresh <= 1'b1;
          if (step == STEP_CENTRE && span_clipped) clipped <= 1'b1;
          if (step == STEP_CENTRE && !span_found) begin
            busy  <= 1'b0;
            fail  <= 1'b1;
            cause <= CAUSE_NO_SPAN;
            state <= FAIL;
          end else if (rate_next) begin
            state <= RATE_START;
          end else if (vref_next) begin
            step      <= STEP_VREF;
            state     <= VREF_POINT;
            scan_vref <= '0;
          end else begin
            state <= DONE;
          end
        end

        // Rate every phase code at the amplitude codes about each DQ's own, at five strobe
        // instants across the span; the search module keeps each DQ's best pair
        RATE_START: begin
          step_timer   <= '0;
          timer_fresh  <= 1'b1;
          step         <= STEP_SEARCH;
          state        <= RATE_POINT;
          scan_amp     <= '0;
          scan_phase   <= '0;
          scan_instant <= '0;
          scan_vref    <= '0;
        end

        RATE_POINT: begin
          if (point_done) begin
            if (scan_vref == 6'd63) state <= RATE_INSTANT;
            else                    scan_vref <= scan_vref + 6'd1;
          end
        end

        RATE_INSTANT: begin
          scan_vref    <= '0;
          scan_instant <= scan_instant + 3'd1;
          if (int'(scan_instant) == INSTANTS - 1) state <= RATE_PAIR;
          else                                    state <= RATE_POINT;
        end

        RATE_PAIR: begin
          scan_instant <= '0;
          scan_phase   <= scan_phase + 2'd1;
          if (scan_phase == 2'd3) scan_amp <= scan_amp + 3'd1;
          if (scan_phase == 2'd3 && scan_amp == 3'd2) state <= RATE_END;
          else                                        state <= RATE_POINT;
        end

        RATE_END: begin
          rated <= 1'b1;
          state <= CENTRE_START;
        end

        VREF_POINT: begin
          if (point_done) begin
            if (scan_vref == 6'd63) state <= VREF_END;
            else                    scan_vref <= scan_vref + 6'd1;
          end
        end

        VREF_END: begin
          step_timer <= '0;
          timer_fresh <= 1'b1;
          if (window_lost) begin
            busy  <= 1'b0;
            fail  <= 1'b1;
            cause <= CAUSE_NO_VREF;
            state <= FAIL;
          end else if (ctrl_centre) begin
            // The strobe centre moves with VREF where the eye is narrow (about two fine codes
            // a VREF code at 217 mm on the model), so the strobe is centred once more
            vref_done <= 1'b1;
            state     <= CENTRE_START;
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

      // A time-out or a start overrides the step just taken. They stand after the steps, not
      // before them, so that no step's enables wait for them. A start written while the
      // sequencer is idle, done or failed finds no step that changes anything; one written during
      // training lets that word's step run before it
      if (busy && timed_out && !timer_fresh) begin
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
        timer_fresh <= 1'b1;
        cause      <= CAUSE_NONE;
        busy       <= 1'b1;
        done       <= 1'b0;
        fail       <= 1'b0;
        clipped    <= 1'b0;
        pass_map   <= '0;
        searched   <= 1'b0;
        rated      <= 1'b0;
        vref_done  <= 1'b0;
      end
    end
  end

endmodule
