// ZQ calibration loop

module zq_loop #(
  parameter int SAMPLES = 8,
  // Word clocks after a code or swap change. At ss, 1.71 V and 0 C the spare slicer's inputs
  // follow a one-code step (6.5 mV) with a time constant of 70 ns, set by the input switches,
  // which are weakest at mid-rail, and the 0.5 pF kickback capacitors. 48 words (384 ns) are 5.5
  // time constants and leave 0.4 % of such a step (0.004 code). The 16-code first step of a
  // search settles more slowly and still moves 1.5 mV over its votes, 50 mV from its decision.
  parameter int SETTLE  = 48,
  // Word clocks after the change from pull-up to pull-down. The select switches hand the slicer's
  // node input from zq to mid, and inp jumps by about 145 mV at ss, 1.71 V and 0 C. After 48
  // words the first pull-down trial's votes still moved by 1.2 mV, after 96 (768 ns) by 7 uV.
  parameter int STEP_SETTLE = 96
) (
  input  logic       clk, rst_n, start,
  input  logic       zq_cmp,
  output logic       zq_clk, zq_swap, zq_step,
  output logic [5:0] pu_code, pd_code,
  output logic       busy, done, fail,
  output logic [1:0] cause
);

  localparam int VOTE_BITS   = $clog2(SAMPLES + 1);
  localparam int SETTLE_BITS = $clog2((STEP_SETTLE > SETTLE ? STEP_SETTLE : SETTLE) + 1);
  localparam logic [5:0] MID_CODE = 6'd32;

  typedef enum logic [2:0] {IDLE, SETTLING, STROBE, RELEASE, LAST, DECIDE} state_t;

  state_t                 state;
  logic                   start_q;
  logic [5:0]             found;      // bits decided so far
  logic [5:0]             trial;      // code under test
  logic [2:0]             position;   // bit under test
  logic [5:0]             straight;   // trip code with straight inputs
  logic [VOTE_BITS-1:0]   sent, votes;
  logic [SETTLE_BITS-1:0] wait_count, wait_last;
  logic                   long_wait;  // the wait after the step change
  logic                   sampled;

  assign wait_last = long_wait ? SETTLE_BITS'(STEP_SETTLE - 1) : SETTLE_BITS'(SETTLE - 1);

  // Undo the swap, then turn the compare into "code must go up"
  logic corrected, raise;
  assign corrected = sampled ^ zq_swap;
  assign raise     = zq_step ? corrected : ~corrected;

  logic [VOTE_BITS-1:0] votes_next;
  assign votes_next = votes + VOTE_BITS'(raise);

  // The majority of the eight decisions, registered on LAST from the last vote, so that DECIDE
  // starts from a flop
  logic majority;

  logic [5:0] trip;
  assign trip = majority ? trial : found;

  // A trip code is the highest code still too weak, so its crossing lies half a code above it on
  // average. The loop keeps the code nearest the mean of the two crossings, (straight + swapped
  // + 1) / 2. That mean falls halfway between two codes when the trip codes have an even sum, and
  // such ties round down and up in turn, so that neither leg is favoured. The first tie after
  // reset rounds down, because a pull-up rounded up lifts the pull-down's crossing by about a
  // code, towards its top rail. Both outcomes of the last decision are registered on LAST beside
  // the majority.
  function automatic logic [5:0] mean_with(input logic [5:0] a, input logic [5:0] b, input logic up);
    logic [6:0] total;
    total = 7'(a) + 7'(b);
    if (total[0])  total = total + 7'd1;
    else if (up)   total = total + 7'd2;
    return total[6:1];
  endfunction

  logic       tie_up;     // the next tie rounds up
  logic [5:0] mean_trial, mean_found, mean;
  logic       tie_trial, tie_found, tie;
  assign mean = majority ? mean_trial : mean_found;
  assign tie  = majority ? tie_trial : tie_found;

  logic rails;
  assign rails = (trip == 6'd0) || (trip == 6'd63);

  // Drive the code under test onto the side being calibrated
  task automatic apply(input logic [5:0] code);
    trial <= code;
    if (zq_step) pd_code <= code;
    else         pu_code <= code;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      start_q    <= 1'b0;
      zq_clk     <= 1'b0;
      zq_swap    <= 1'b0;
      zq_step    <= 1'b0;
      pu_code    <= MID_CODE;
      pd_code    <= MID_CODE;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      cause      <= 2'd0;
      found      <= 6'd0;
      trial      <= MID_CODE;
      position   <= 3'd5;
      straight   <= 6'd0;
      sent       <= '0;
      votes      <= '0;
      wait_count <= '0;
      long_wait  <= 1'b0;
      sampled    <= 1'b0;
      majority   <= 1'b0;
      mean_trial <= '0;
      mean_found <= '0;
      tie_trial  <= 1'b0;
      tie_found  <= 1'b0;
      tie_up     <= 1'b0;
    end else begin
      start_q <= start;

      case (state)
        IDLE: begin
          zq_clk <= 1'b0;
          if (start && !start_q) begin
            busy       <= 1'b1;
            done       <= 1'b0;
            fail       <= 1'b0;
            cause      <= 2'd0;
            zq_step    <= 1'b0;
            zq_swap    <= 1'b0;
            found      <= 6'd0;
            position   <= 3'd5;
            trial      <= MID_CODE;
            pu_code    <= MID_CODE;
            pd_code    <= MID_CODE;
            wait_count <= '0;
            long_wait  <= 1'b0;
            state      <= SETTLING;
          end
        end

        // Let the replica node and the reference settle after a change. The slicer keeps its
        // strobe rate while the loop waits and its decisions are not counted, because each strobe
        // kicks charge into inp and inn: a first vote after a quiet wait would see other inputs
        // than the seven after it.
        SETTLING: begin
          zq_clk <= !zq_clk && (wait_count < wait_last);
          if (wait_count >= wait_last) begin
            sent  <= '0;
            votes <= '0;
            state <= STROBE;
          end else begin
            wait_count <= wait_count + 1'b1;
          end
        end

        // Strobe once, counting the decision of the strobe before
        STROBE: begin
          zq_clk <= 1'b1;
          if (sent != '0) votes <= votes_next;
          state <= RELEASE;
        end

        // The slicer has resolved a cycle after its strobe, so the decision is sampled here
        RELEASE: begin
          zq_clk  <= 1'b0;
          sampled <= zq_cmp;
          sent    <= sent + 1'b1;
          state   <= (int'(sent) == SAMPLES - 1) ? LAST : STROBE;
        end

        LAST: begin
          votes      <= votes_next;
          majority   <= (2 * int'(votes_next) > SAMPLES);
          mean_trial <= mean_with(straight, trial, tie_up);
          mean_found <= mean_with(straight, found, tie_up);
          tie_trial  <= straight[0] ~^ trial[0];
          tie_found  <= straight[0] ~^ found[0];
          state      <= DECIDE;
        end

        DECIDE: begin
          wait_count <= '0;
          long_wait  <= 1'b0;
          state      <= SETTLING;

          // Step to the next bit of the search
          if (position != 3'd0) begin
            found    <= trip;
            position <= position - 1'b1;
            apply(trip | (6'd1 << (position - 1'b1)));

          // A trip code at either end is out of range
          end else if (rails) begin
            busy  <= 1'b0;
            fail  <= 1'b1;
            cause <= zq_step ? 2'd2 : 2'd1;
            if (zq_step) pd_code <= trip;
            else         pu_code <= trip;
            state <= IDLE;

          // Search again with the slicer inputs exchanged
          end else if (!zq_swap) begin
            straight <= trip;
            zq_swap  <= 1'b1;
            found    <= 6'd0;
            position <= 3'd5;
            apply(MID_CODE);

          // Keep the mean of both trip codes, then move to the pull-down
          end else if (!zq_step) begin
            if (tie) tie_up <= !tie_up;
            long_wait <= 1'b1;
            pu_code   <= mean;
            zq_step   <= 1'b1;
            zq_swap   <= 1'b0;
            found     <= 6'd0;
            position  <= 3'd5;
            trial     <= MID_CODE;
            pd_code   <= MID_CODE;

          end else begin
            if (tie) tie_up <= !tie_up;
            pd_code <= mean;
            zq_swap <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b1;
            state   <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
