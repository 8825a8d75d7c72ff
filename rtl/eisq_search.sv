// Strobe and equaliser search

module eisq_search
  import eisq_pkg::*;
#(
  parameter int DQ_COUNT = 8,
  // A pair replaces a DQ's best only when its rating is higher by more than this many VREF
  // codes. The rating of one pair spreads over about 1.5 codes rms from one receiver noise
  // draw to the next at tt and ss on the lane model, so two codes keep the choice on the eye
  parameter int RATE_MARGIN = 2
) (
  input  logic                     clk, rst_n,

  // Sequencer
  input  logic [4:0]               state,
  input  logic [2:0]               step,
  input  logic                     ctrl_search, ctrl_centre, rate_next, vref_next, point_done,

  // Point under test and its verdicts
  input  logic [1:0]               scan_coarse,
  input  logic [2:0]               scan_amp,
  input  logic [1:0]               scan_phase,
  input  logic [5:0]               scan_vref,
  input  logic [6:0]               scan_fine,
  input  logic [DQ_COUNT-1:0]      pass_both, pass_even, pass_odd,
  input  logic                     byte_pass,

  // Codes and strobe that the rating starts from
  input  logic [2:0]               scan_instant,
  input  logic [DQ_COUNT-1:0][2:0] eq_amp,
  input  logic [DQ_COUNT-1:0][1:0] eq_phase,
  input  logic [DQ_COUNT-1:0][5:0] vref_set,
  input  logic [6:0]               strobe_fine, strobe_span,

  // Position rating
  output logic                     rate_pending, rate_pass, rate_apply, no_eq,
  output logic [1:0]               rate_coarse,
  output logic [DQ_COUNT-1:0][2:0] position_amp,
  output logic [DQ_COUNT-1:0][1:0] position_phase,
  output logic [DQ_COUNT-1:0][5:0] position_vref, position_low,
  output logic [DQ_COUNT-1:0][6:0] position_len,

  // Fine strobe span
  output logic                     span_found, span_clipped,
  output logic [6:0]               span_fine, span_width,

  // Pair rating at the centred strobe
  output logic [DQ_COUNT-1:0][2:0] rate_base, rated_amp,
  output logic [DQ_COUNT-1:0][1:0] rated_phase,
  output logic [DQ_COUNT-1:0][5:0] rated_vref,
  output logic [6:0]               rate_fine,

  // VREF windows
  output logic [DQ_COUNT-1:0][5:0] best_centre, best_low_both, best_low_even, best_low_odd,
  output logic [DQ_COUNT-1:0][6:0] best_len_both, best_len_even, best_len_odd,
  output logic                     window_lost
);

  // VREF run trackers: kind 0 both slicers, 1 even, 2 odd
  logic [5:0] run_start [DQ_COUNT][3];
  logic [6:0] run_len   [DQ_COUNT][3];
  logic [5:0] best_low  [DQ_COUNT][3];
  logic [6:0] best_len  [DQ_COUNT][3];
  logic [5:0] run_next_start [DQ_COUNT][3];
  logic [6:0] run_next_len   [DQ_COUNT][3];
  logic       run_pass       [DQ_COUNT][3];
  logic       run_grows      [DQ_COUNT][3];
  logic [5:0] best_mid       [DQ_COUNT];

  // Extend each run of passing VREF codes by the point just compared
  logic [DQ_COUNT-1:0] narrow;
  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_runs
    assign run_pass[n][0] = pass_both[n];
    assign run_pass[n][1] = pass_even[n];
    assign run_pass[n][2] = pass_odd[n];
    for (genvar k = 0; k < 3; k++) begin : g_kind
      assign run_next_start[n][k] = (run_len[n][k] == 7'd0) ? scan_vref : run_start[n][k];
      assign run_next_len[n][k]   = run_pass[n][k] ? run_len[n][k] + 7'd1 : 7'd0;
      // A passing point makes the run longer than the best exactly when the run already equals
      // it (a run is never longer than the best, which takes its length whenever it passes it),
      // so the enable tests two registers for equality and leaves the add out of its path
      assign run_grows[n][k]      = run_pass[n][k] && (run_len[n][k] == best_len[n][k]);
    end
    assign narrow[n] = (best_len[n][0] < 7'd2);
  end
  assign window_lost = |narrow;

  // Windows that the VREF step ends with, each DQ centred on its window of both slicers
  for (genvar n = 0; n < DQ_COUNT; n++) begin : g_windows
    assign best_centre[n]   = (best_len[n][0] == 7'd0) ? best_low[n][0] : best_mid[n];
    assign best_low_both[n] = best_low[n][0];
    assign best_len_both[n] = best_len[n][0];
    assign best_low_even[n] = best_low[n][1];
    assign best_len_even[n] = best_len[n][1];
    assign best_low_odd[n]  = best_low[n][2];
    assign best_len_odd[n]  = best_len[n][2];
  end

  // Best pair of each DQ at the coarse position under search, judged on both slicers; the
  // VREF step finds the even and odd windows again at the codes chosen
  logic       beaten [DQ_COUNT];   // best_len of both slicers exceeds position_len
  logic [6:0] best_min;

  // Rating of the position just searched, applied on the word after SEARCH_POSITION
  logic       rate_better;
  logic [6:0] rate_min;

  assign rate_apply = rate_pending && rate_better;
  assign no_eq      = (rate_apply ? rate_min : best_min) < 7'd2;

  // Fine strobe spans
  logic       span_open;
  logic [6:0] span_start, inner_start, edge_start, span_next_start;
  logic [6:0] inner_mid, edge_mid, span_mid, span_next_mid;
  logic [7:0] span_len, inner_len, edge_len, span_next_len;

  // Lengths carry one bit more than the fine code, because a span can hold all 128 codes
  assign span_next_len   = span_open ? span_len + 8'd1 : 8'd1;
  assign span_next_start = span_open ? span_start : scan_fine;

  // Middle code of the open span and of the span that this point extends, kept beside each
  // span so that CENTRE_END only chooses
  assign span_mid      = span_start + 7'((span_len - 8'd1) >> 1);
  assign span_next_mid = span_open ? span_start + 7'(span_len >> 1) : scan_fine;

  // The next span is longer than the edge span exactly when this compare of registers holds
  logic span_beats_edge;
  assign span_beats_edge = span_open ? (span_len >= edge_len) : (edge_len == 8'd0);

  // The widest span inside the scan, else the widest clipped one
  assign span_found   = (inner_len != 8'd0) || (edge_len != 8'd0);
  assign span_clipped = (inner_len == 8'd0) && (edge_len != 8'd0);
  assign span_fine    = (inner_len != 8'd0) ? inner_mid : edge_mid;
  assign span_width   = (inner_len != 8'd0) ? inner_len[6:0] : (edge_len[7] ? 7'd127 : edge_len[6:0]);

  // The narrowest window of the byte at this position, as a tree of compares. Its first level
  // is registered on every word from the lengths that SEARCH_PAIR keeps, so on SEARCH_POSITION
  // it holds the pairs of the final lengths, and the rest of the tree ends in the rate registers
  logic [6:0] least_pair [DQ_COUNT/2];
  logic [6:0] least_quad [DQ_COUNT/4];
  logic [6:0] least_byte;
  for (genvar n = 0; n < DQ_COUNT/2; n++) begin : g_least_pair
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) least_pair[n] <= '0;
      else        least_pair[n] <= least_of_longest(best_len[2*n][0], position_len[2*n], beaten[2*n],
                                                    best_len[2*n+1][0], position_len[2*n+1], beaten[2*n+1]);
    end
  end

  // min(max(a, b), max(c, d)), where use_a tells a > b and use_c tells c > d, with the four
  // remaining compares side by side
  function automatic logic [6:0] least_of_longest(input logic [6:0] a, input logic [6:0] b, input logic use_a,
                                                  input logic [6:0] c, input logic [6:0] d, input logic use_c);
    logic first_less;
    first_less = use_a ? (use_c ? above(c, a) : above(d, a)) : (use_c ? above(c, b) : above(d, b));
    return first_less ? (use_a ? a : b) : (use_c ? c : d);
  endfunction

  // a > b from its upper three and lower four bits compared side by side, rather than as one
  // carry chain
  function automatic logic above(input logic [6:0] a, input logic [6:0] b);
    return (a[6:4] > b[6:4]) || (a[6:4] == b[6:4] && a[3:0] > b[3:0]);
  endfunction
  for (genvar n = 0; n < DQ_COUNT/4; n++) begin : g_least_quad
    assign least_quad[n] = lesser(least_pair[2*n], least_pair[2*n+1]);
  end
  assign least_byte = lesser(least_quad[0], least_quad[1]);

  function automatic logic [6:0] lesser(input logic [6:0] a, input logic [6:0] b);
    return (a < b) ? a : b;
  endfunction

  function automatic logic [5:0] centre(input logic [5:0] low, input logic [6:0] length);
    return (length == 7'd0) ? low : 6'(7'(low) + ((length - 7'd1) >> 1));
  endfunction

  // Rating of each equaliser pair: the sum of its VREF windows at five strobe instants, an
  // eighth of the span apart about the centre, so that a pair is judged on its eye's area
  // rather than on one window that noise can move by a code
  logic [8:0] rate_sum  [DQ_COUNT];
  logic [8:0] rate_bar  [DQ_COUNT];   // the sum a pair must exceed: the best's plus the margin
  logic [5:0] pair_vref [DQ_COUNT];   // window centre of the pair under rating, centre instant
  logic [7:0] rate_first, rate_next_fine;

  // First instant, two eighths of the span below the centre, and the one after the present,
  // each a bit wider than the fine code so that leaving the range shows
  assign rate_first     = 8'(strobe_fine) - 8'({strobe_span[6:3], 1'b0});
  assign rate_next_fine = 8'(rate_fine) + 8'(strobe_span[6:3]);

  always_ff @(posedge clk or negedge rst_n) begin : rating
    int n;
    if (!rst_n) begin
      rate_fine <= '0;
      for (n = 0; n < DQ_COUNT; n++) begin
        rate_base[n]   <= '0;
        rated_amp[n]   <= '0;
        rated_phase[n] <= '0;
        rated_vref[n]  <= 6'd32;
        rate_sum[n]    <= '0;
        rate_bar[n]    <= '0;
        pair_vref[n]   <= 6'd32;
      end
    end else begin

      case (state)

        // Start from each DQ's searched codes, rating the amplitude codes one below to one above
        RATE_START: begin
          rate_fine <= rate_first[7] ? 7'd0 : rate_first[6:0];
          for (n = 0; n < DQ_COUNT; n++) begin
            rate_base[n]   <= (eq_amp[n] == 3'd0) ? 3'd0 : (eq_amp[n] == 3'd7) ? 3'd5 : eq_amp[n] - 3'd1;
            rated_amp[n]   <= eq_amp[n];
            rated_phase[n] <= eq_phase[n];
            rated_vref[n]  <= vref_set[n];
            rate_sum[n]    <= '0;
            rate_bar[n]    <= '0;
          end
        end

        // Add each instant's window and step the strobe to the next instant, back to the first
        // after the last
        RATE_INSTANT: begin
          if (scan_instant == 3'd4)   rate_fine <= rate_first[7] ? 7'd0 : rate_first[6:0];
          else if (rate_next_fine[7]) rate_fine <= 7'd127;
          else                        rate_fine <= rate_next_fine[6:0];
          for (n = 0; n < DQ_COUNT; n++) begin
            rate_sum[n] <= rate_sum[n] + 9'(best_len[n][0]);
            if (scan_instant == 3'd2) pair_vref[n] <= best_centre[n];
          end
        end

        // Keep the pair when it beats the best by more than the margin; the smaller amplitude
        // code, rated first, wins a tie
        RATE_PAIR: begin
          for (n = 0; n < DQ_COUNT; n++) begin
            if (rate_sum[n] > rate_bar[n]) begin
              rated_amp[n]   <= rate_base[n] + scan_amp;
              rated_phase[n] <= scan_phase;
              rated_vref[n]  <= pair_vref[n];
              rate_bar[n]    <= rate_sum[n] + 9'(RATE_MARGIN);
            end
            rate_sum[n] <= '0;
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin : search
    int n, k;
    if (!rst_n) begin
      best_min     <= '0;
      rate_pending <= 1'b0;
      rate_better  <= 1'b0;
      rate_pass    <= 1'b0;
      rate_coarse  <= '0;
      rate_min     <= '0;
      span_open    <= 1'b0;
      span_start   <= '0;
      span_len     <= '0;
      inner_start  <= '0;
      inner_mid    <= '0;
      inner_len    <= '0;
      edge_start   <= '0;
      edge_mid     <= '0;
      edge_len     <= '0;
      for (n = 0; n < DQ_COUNT; n++) begin
        position_amp[n]   <= '0;
        position_phase[n] <= '0;
        position_low[n]   <= '0;
        position_len[n]   <= '0;
        position_vref[n]  <= 6'd32;
        beaten[n]         <= 1'b0;
        for (k = 0; k < 3; k++) begin
          run_start[n][k] <= '0;
          run_len[n][k]   <= '0;
          best_low[n][k]  <= '0;
          best_len[n][k]  <= '0;
        end
        best_mid[n] <= '0;
      end
    end else begin

      // Apply the rating of the position searched on the last word (the register block takes
      // the codes of a better position), then clear the lengths for the next position
      if (rate_pending) begin
        rate_pending <= 1'b0;
        if (rate_better) best_min <= rate_min;
        for (n = 0; n < DQ_COUNT; n++) begin
          position_len[n] <= '0;
          beaten[n]       <= (best_len[n][0] != 7'd0);
        end
      end

      // Extend each run of passing VREF codes by the point just judged, in the search, the rating
      // and the VREF step alike
      if (point_done && (state == SEARCH_POINT || state == RATE_POINT || state == VREF_POINT)) begin
        for (n = 0; n < DQ_COUNT; n++)
          for (k = 0; k < 3; k++) begin
            run_start[n][k] <= run_next_start[n][k];
            run_len[n][k]   <= run_next_len[n][k];
            if (run_grows[n][k]) begin
              best_low[n][k] <= run_next_start[n][k];
              best_len[n][k] <= run_next_len[n][k];
              // Centre of the new best run, whose length less one is the run's length now
              if (k == 0) best_mid[n] <= 6'(7'(run_next_start[n][k]) + (run_len[n][k] >> 1));
              // The best grows by one, so it passes the position's length when equal to it
              if (k == 0 && best_len[n][k] == position_len[n]) beaten[n] <= 1'b1;
            end
          end
      end

      case (state)

        // Keep the pair with the widest window; the first found wins a tie, so the smaller amplitude
        SEARCH_PAIR: begin
          for (n = 0; n < DQ_COUNT; n++) begin
            if (beaten[n]) begin
              position_amp[n]   <= scan_amp;
              position_phase[n] <= scan_phase;
              position_low[n]   <= best_low[n][0];
              position_len[n]   <= best_len[n][0];
            end
            beaten[n] <= 1'b0;
            for (k = 0; k < 3; k++) begin
              run_len[n][k]  <= '0;
              best_len[n][k] <= '0;
              best_low[n][k] <= '0;
            end
          end
        end

        // Rate the position by its worst DQ; the next word keeps the best position's codes
        SEARCH_POSITION: begin
          for (n = 0; n < DQ_COUNT; n++) position_vref[n] <= centre(position_low[n], position_len[n]);
          rate_pending <= 1'b1;
          rate_coarse  <= scan_coarse;
          rate_min     <= least_byte;
          // The narrowest exceeds a bound exactly when every pair's narrowest does
          rate_better  <= (least_pair[0] > best_min) && (least_pair[1] > best_min)
                       && (least_pair[2] > best_min) && (least_pair[3] > best_min);
          rate_pass    <= (least_pair[0] >= 7'd2) && (least_pair[1] >= 7'd2)
                       && (least_pair[2] >= 7'd2) && (least_pair[3] >= 7'd2);
        end

        // Start the search afresh
        SEARCH_END: begin
          if (step != STEP_SEARCH && ctrl_search) begin
            best_min <= '0;
            for (n = 0; n < DQ_COUNT; n++) begin
              position_len[n] <= '0;
              beaten[n]       <= 1'b0;
              for (k = 0; k < 3; k++) begin
                run_len[n][k]  <= '0;
                best_len[n][k] <= '0;
              end
            end
          end
        end

        CENTRE_START: begin
          if (ctrl_centre) begin
            span_open <= 1'b0;
            inner_len <= '0;
            edge_len  <= '0;
          end
        end

        // Track passing spans of the whole byte; a span touching code 0 or 127 is clipped
        CENTRE_POINT: begin
          if (point_done) begin
            if (byte_pass) begin
              span_open  <= 1'b1;
              span_start <= span_next_start;
              span_len   <= span_next_len;
              if (scan_fine == 7'd127 && span_beats_edge) begin
                edge_start <= span_next_start;
                edge_len   <= span_next_len;
                edge_mid   <= span_next_mid;
              end
            end else begin
              span_open <= 1'b0;
              if (span_open && span_start == 7'd0) begin
                if (span_len > edge_len) begin
                  edge_start <= span_start;
                  edge_len   <= span_len;
                  edge_mid   <= span_mid;
                end
              end else if (span_open && span_len > inner_len) begin
                inner_start <= span_start;
                inner_len   <= span_len;
                inner_mid   <= span_mid;
              end
            end
          end
        end

        // Clear the runs for the VREF step, unless the sequencer fails for want of a span, goes
        // on to the rating or ends training
        CENTRE_END: begin
          if (!(step == STEP_CENTRE && inner_len == 8'd0 && edge_len == 8'd0)) begin
            if (!rate_next && vref_next) begin
              for (n = 0; n < DQ_COUNT; n++) begin
                beaten[n] <= 1'b0;
                for (k = 0; k < 3; k++) begin
                  run_len[n][k]  <= '0;
                  best_len[n][k] <= '0;
                end
              end
            end
          end
        end

        // Clear the runs for each instant of the rating
        RATE_START, RATE_INSTANT: begin
          for (n = 0; n < DQ_COUNT; n++) begin
            beaten[n] <= 1'b0;
            for (k = 0; k < 3; k++) begin
              run_len[n][k]  <= '0;
              best_len[n][k] <= '0;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
