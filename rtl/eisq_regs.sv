// Byte register block

module eisq_regs
  import eisq_pkg::*;
#(
  parameter int DQ_COUNT = 8
) (
  input  logic                     clk, rst_n,

  // Sequencer
  input  logic [4:0]               state,
  input  logic [2:0]               step,

  // Bus
  input  logic [7:0]               reg_addr,
  input  logic [15:0]              reg_wdata,
  input  logic                     reg_we,

  // Codes of a better coarse position, from the rating
  input  logic                     rate_apply,
  input  logic [1:0]               rate_coarse,
  input  logic [DQ_COUNT-1:0][2:0] position_amp,
  input  logic [DQ_COUNT-1:0][1:0] position_phase,
  input  logic [DQ_COUNT-1:0][5:0] position_vref, position_low,
  input  logic [DQ_COUNT-1:0][6:0] position_len,

  // ZQ result
  input  logic                     zq_finished,
  input  logic [5:0]               zq_loop_pu, zq_loop_pd,

  // Fine strobe result
  input  logic [1:0]               scan_coarse,
  input  logic                     span_found,
  input  logic [6:0]               span_fine, span_width,

  // Pairs that the rating kept
  input  logic [DQ_COUNT-1:0][2:0] rated_amp,
  input  logic [DQ_COUNT-1:0][1:0] rated_phase,
  input  logic [DQ_COUNT-1:0][5:0] rated_vref,

  // VREF windows
  input  logic [DQ_COUNT-1:0][5:0] best_centre, best_low_both, best_low_even, best_low_odd,
  input  logic [DQ_COUNT-1:0][6:0] best_len_both, best_len_even, best_len_odd,

  // Registers
  output logic                     ctrl_prbs15, ctrl_zq, ctrl_search, ctrl_centre, ctrl_vref,
  output logic                     start, check_restart,
  output logic [7:0]               word_limit, compare_limit,
  output logic                     limit_set,      // word_limit is not 0, kept beside it
  output logic [5:0]               zq_pu, zq_pd, expected,
  output logic [2:0]               check_dq,
  output logic [1:0]               strobe_coarse,
  output logic [6:0]               strobe_fine, strobe_span,
  output logic [DQ_COUNT-1:0][2:0] eq_amp,
  output logic [DQ_COUNT-1:0][1:0] eq_phase,
  output logic [DQ_COUNT-1:0][5:0] vref_set,
  output logic [DQ_COUNT-1:0][5:0] window_low, even_low, odd_low,
  output logic [DQ_COUNT-1:0][6:0] window_len, even_len, odd_len
);

  // The bus is registered on the way in, so that a write's address decode starts from flops:
  // from the ports, with half the word given to the register master, the decode and the choice
  // of each register's next value set the slow corner's worst setup paths
  logic [7:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic        bus_we;
  always_ff @(posedge clk or negedge rst_n) begin : bus
    if (!rst_n) begin
      bus_addr  <= '0;
      bus_wdata <= '0;
      bus_we    <= 1'b0;
    end else begin
      bus_addr  <= reg_addr;
      bus_wdata <= reg_wdata;
      bus_we    <= reg_we;
    end
  end

  // Later writes of a word take precedence: the rating, the bus, then the sequencer's results
  always_ff @(posedge clk or negedge rst_n) begin : writes
    int n;
    if (!rst_n) begin
      ctrl_prbs15   <= 1'b0;
      ctrl_zq       <= 1'b1;
      ctrl_search   <= 1'b1;
      ctrl_centre   <= 1'b1;
      ctrl_vref     <= 1'b1;
      start         <= 1'b0;
      check_restart <= 1'b0;
      word_limit    <= 8'd8;
      limit_set     <= 1'b1;
      compare_limit <= 8'd64;
      zq_pu         <= 6'd32;
      zq_pd         <= 6'd32;
      expected      <= 6'd32;
      check_dq      <= '0;
      strobe_coarse <= '0;
      strobe_fine   <= '0;
      strobe_span   <= '0;
      for (n = 0; n < DQ_COUNT; n++) begin
        eq_amp[n]     <= '0;
        eq_phase[n]   <= '0;
        vref_set[n]   <= 6'd32;
        window_low[n] <= '0;
        window_len[n] <= '0;
        even_low[n]   <= '0;
        even_len[n]   <= '0;
        odd_low[n]    <= '0;
        odd_len[n]    <= '0;
      end
    end else begin
      start         <= 1'b0;
      check_restart <= 1'b0;

      // Take the codes of the position rated on the last word when it beat the best
      if (rate_apply) begin
        strobe_coarse <= rate_coarse;
        strobe_fine   <= '0;
        for (n = 0; n < DQ_COUNT; n++) begin
          eq_amp[n]     <= position_amp[n];
          eq_phase[n]   <= position_phase[n];
          vref_set[n]   <= position_vref[n];
          window_low[n] <= position_low[n];
          window_len[n] <= position_len[n];
          even_low[n]   <= '0;
          even_len[n]   <= '0;
          odd_low[n]    <= '0;
          odd_len[n]    <= '0;
        end
      end

      // Bus writes
      if (bus_we) begin
        case (bus_addr)
          8'h00: begin
            start         <= bus_wdata[0];
            ctrl_prbs15   <= bus_wdata[1];
            ctrl_zq       <= bus_wdata[2];
            ctrl_search   <= bus_wdata[3];
            ctrl_centre   <= bus_wdata[4];
            ctrl_vref     <= bus_wdata[5];
            check_restart <= bus_wdata[6];
          end
          8'h02: begin
            zq_pu <= bus_wdata[5:0];
            zq_pd <= bus_wdata[13:8];
          end
          8'h03: begin
            word_limit    <= bus_wdata[7:0];
            limit_set     <= (bus_wdata[7:0] != 8'd0);
            compare_limit <= bus_wdata[15:8];
          end
          8'h04: begin
            strobe_coarse <= bus_wdata[1:0];
            strobe_fine   <= bus_wdata[8:2];
          end
          8'h05: expected <= bus_wdata[5:0];
          8'h06: begin
            check_dq      <= bus_wdata[2:0];
            check_restart <= 1'b1;
          end
          default: begin
            for (n = 0; n < DQ_COUNT; n++) begin
              if (bus_addr == 8'(8'h10 + 8 * n)) begin
                eq_amp[n]   <= bus_wdata[2:0];
                eq_phase[n] <= bus_wdata[5:4];
              end
              if (bus_addr == 8'(8'h11 + 8 * n)) vref_set[n] <= bus_wdata[5:0];
            end
          end
        endcase
      end

      case (state)

        // Keep the codes that ZQ found
        ZQ_RUN: begin
          if (zq_finished) begin
            zq_pu <= zq_loop_pu;
            zq_pd <= zq_loop_pd;
          end
        end

        // Keep the fine strobe; a scan with no span keeps the fine code it had
        CENTRE_END: begin
          if (step == STEP_CENTRE) begin
            strobe_coarse <= scan_coarse;
            if (span_found) begin
              strobe_fine <= span_fine;
              strobe_span <= span_width;
            end
          end
        end

        // Take each DQ's rated pair, at the centre of its window at the centred strobe
        RATE_END: begin
          for (n = 0; n < DQ_COUNT; n++) begin
            eq_amp[n]   <= rated_amp[n];
            eq_phase[n] <= rated_phase[n];
            vref_set[n] <= rated_vref[n];
          end
        end

        // Re-centre VREF on each DQ's own window
        VREF_END: begin
          for (n = 0; n < DQ_COUNT; n++) begin
            vref_set[n]   <= best_centre[n];
            window_low[n] <= best_low_both[n];
            window_len[n] <= best_len_both[n];
            even_low[n]   <= best_low_even[n];
            even_len[n]   <= best_len_even[n];
            odd_low[n]    <= best_low_odd[n];
            odd_len[n]    <= best_len_odd[n];
          end
        end

        default: ;
      endcase
    end
  end

endmodule
