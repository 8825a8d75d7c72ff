// PRBS checker

module eisq_checker #(
  parameter int LATENCY_BASE  = 32,
  parameter int LATENCY_COUNT = 32
) (
  input  logic        clk, rst_n,
  input  logic [15:0] sent,
  input  logic [15:0] incoming,
  input  logic        clear, compare,
  input  logic        check_clear, check,
  output logic        even_clean, odd_clean, both_clean, constant,
  output logic [15:0] errors, bits
);

  // Only even latencies are candidates, so even bits sent always land in the rising-edge slicer.
  // The span stays below 127 bits, or a strobe one UI off would align a PRBS7 period later.
  localparam int LATENCY_TOP = LATENCY_BASE + 2 * (LATENCY_COUNT - 1);
  localparam int WORDS       = (LATENCY_TOP + 15) / 16 + 1;
  localparam int NEWEST      = 16 * (WORDS - 1);
  localparam int INDEX_BITS  = $clog2(LATENCY_COUNT);

  logic [16*WORDS-1:0]      history;
  logic [15:0]              received;
  logic [LATENCY_COUNT-1:0] even_hit, odd_hit, even_bad, odd_bad;
  logic                     aligned;
  logic [INDEX_BITS-1:0]    first_clean, latency;
  logic                     locked;
  logic [4:0]               lock_errors;

  // Keep the words sent, oldest bit lowest, and take the received word in the same update
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {received, history} <= '0;
    else        {received, history} <= {incoming, sent, history[16*WORDS-1:16]};
  end

  // Split both slicers' bits once, so each candidate needs only two small compares
  logic [8*WORDS-1:0] history_even, history_odd;
  logic [7:0]         received_even, received_odd;

  for (genvar i = 0; i < 8 * WORDS; i++) begin : g_split_history
    assign history_even[i] = history[2*i];
    assign history_odd[i]  = history[2*i+1];
  end
  for (genvar i = 0; i < 8; i++) begin : g_split_received
    assign received_even[i] = received[2*i];
    assign received_odd[i]  = received[2*i+1];
  end

  // Compare the received word at every candidate latency
  logic [INDEX_BITS-1:0] earliest [LATENCY_COUNT+1];
  logic                  any_clean [LATENCY_COUNT+1];
  assign earliest[LATENCY_COUNT]  = '0;
  assign any_clean[LATENCY_COUNT] = 1'b0;

  for (genvar k = 0; k < LATENCY_COUNT; k++) begin : g_latency
    localparam int START = (NEWEST - LATENCY_BASE - 2*k) / 2;
    wire clean = ~(even_hit[k] | odd_hit[k]);
    assign even_hit[k]  = |(history_even[START +: 8] ^ received_even);
    assign odd_hit[k]   = |(history_odd[START +: 8] ^ received_odd);
    assign earliest[k]  = clean ? INDEX_BITS'(k) : earliest[k+1];
    assign any_clean[k] = clean | any_clean[k+1];
  end

  assign aligned     = any_clean[0];
  assign first_clean = earliest[0];

  // Count errors at the locked latency
  wire [15:0] locked_mismatch = history[NEWEST - LATENCY_BASE - 2*latency +: 16] ^ received;
  assign lock_errors = ((5'(locked_mismatch[0]) + 5'(locked_mismatch[1])) + (5'(locked_mismatch[2]) + 5'(locked_mismatch[3])))
                     + ((5'(locked_mismatch[4]) + 5'(locked_mismatch[5])) + (5'(locked_mismatch[6]) + 5'(locked_mismatch[7])))
                     + ((5'(locked_mismatch[8]) + 5'(locked_mismatch[9])) + (5'(locked_mismatch[10]) + 5'(locked_mismatch[11])))
                     + ((5'(locked_mismatch[12]) + 5'(locked_mismatch[13])) + (5'(locked_mismatch[14]) + 5'(locked_mismatch[15])));

  // Flag every latency that saw an error during the point
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      even_bad <= '0;
      odd_bad  <= '0;
      constant <= 1'b0;
    end else if (clear) begin
      even_bad <= '0;
      odd_bad  <= '0;
      constant <= 1'b0;
    end else if (compare) begin
      even_bad <= even_bad | even_hit;
      odd_bad  <= odd_bad | odd_hit;
      if (received == 16'h0000 || received == 16'hFFFF) constant <= 1'b1;
    end
  end

  assign even_clean = ~&even_bad;
  assign odd_clean  = ~&odd_bad;
  assign both_clean = ~&(even_bad | odd_bad);

  // Run the continuous check, counting a word that finds no latency as sixteen errors
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked  <= 1'b0;
      latency <= '0;
      errors  <= '0;
      bits    <= '0;
    end else if (check_clear) begin
      locked  <= 1'b0;
      latency <= '0;
      errors  <= '0;
      bits    <= '0;
    end else if (check) begin
      bits <= (bits > 16'hFFEF) ? 16'hFFFF : bits + 16'd16;
      if (!locked) begin
        if (aligned) begin
          locked  <= 1'b1;
          latency <= first_clean;
        end else begin
          errors <= (errors > 16'hFFEF) ? 16'hFFFF : errors + 16'd16;
        end
      end else begin
        errors <= (errors > 16'hFFFF - 16'(lock_errors)) ? 16'hFFFF : errors + 16'(lock_errors);
      end
    end
  end

endmodule
