// PRBS checker

module eisq_checker #(
  parameter int LATENCY_BASE  = 32,
  parameter int LATENCY_COUNT = 32
) (
  input  logic        clk, rst_n,
  input  logic [15:0] sent,
  input  logic [15:0] incoming,
  input  logic        load, clear, compare,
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

  logic [8*WORDS-1:0]       history_even, history_odd, view_even, view_odd;
  logic [7:0]               sent_even, sent_odd, incoming_even, incoming_odd, received_even, received_odd;
  logic [LATENCY_COUNT-1:0] even_hit, odd_hit, even_bad, odd_bad;
  logic                     aligned;
  logic [INDEX_BITS-1:0]    first_clean, latency;
  logic                     locked;
  logic [4:0]               lock_errors;

  // Split both slicers' bits, so each candidate needs only two small compares
  for (genvar i = 0; i < 8; i++) begin : g_split
    assign sent_even[i]     = sent[2*i];
    assign sent_odd[i]      = sent[2*i+1];
    assign incoming_even[i] = incoming[2*i];
    assign incoming_odd[i]  = incoming[2*i+1];
  end

  // Keep the words sent, oldest bit lowest
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_even <= '0;
      history_odd  <= '0;
    end else begin
      history_even <= {sent_even, history_even[8*WORDS-1:8]};
      history_odd  <= {sent_odd, history_odd[8*WORDS-1:8]};
    end
  end

  // Take a view of both streams only for words that will be compared, which keeps the simulation fast
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      view_even     <= '0;
      view_odd      <= '0;
      received_even <= '0;
      received_odd  <= '0;
    end else if (load) begin
      view_even     <= {sent_even, history_even[8*WORDS-1:8]};
      view_odd      <= {sent_odd, history_odd[8*WORDS-1:8]};
      received_even <= incoming_even;
      received_odd  <= incoming_odd;
    end
  end

  // Compare the received word at every candidate latency
  logic [INDEX_BITS-1:0] earliest [LATENCY_COUNT+1];
  logic                  any_clean [LATENCY_COUNT+1];
  assign earliest[LATENCY_COUNT]  = '0;
  assign any_clean[LATENCY_COUNT] = 1'b0;

  for (genvar k = 0; k < LATENCY_COUNT; k++) begin : g_latency
    localparam int START = (NEWEST - LATENCY_BASE - 2*k) / 2;
    wire clean = ~(even_hit[k] | odd_hit[k]);
    assign even_hit[k]  = |(view_even[START +: 8] ^ received_even);
    assign odd_hit[k]   = |(view_odd[START +: 8] ^ received_odd);
    assign earliest[k]  = clean ? INDEX_BITS'(k) : earliest[k+1];
    assign any_clean[k] = clean | any_clean[k+1];
  end

  assign aligned     = any_clean[0];
  assign first_clean = earliest[0];

  // Count errors at the locked latency
  wire [7:0] locked_even = view_even[(NEWEST - LATENCY_BASE) / 2 - latency +: 8] ^ received_even;
  wire [7:0] locked_odd  = view_odd[(NEWEST - LATENCY_BASE) / 2 - latency +: 8] ^ received_odd;
  assign lock_errors = ((5'(locked_even[0]) + 5'(locked_even[1])) + (5'(locked_even[2]) + 5'(locked_even[3])))
                     + ((5'(locked_even[4]) + 5'(locked_even[5])) + (5'(locked_even[6]) + 5'(locked_even[7])))
                     + ((5'(locked_odd[0]) + 5'(locked_odd[1])) + (5'(locked_odd[2]) + 5'(locked_odd[3])))
                     + ((5'(locked_odd[4]) + 5'(locked_odd[5])) + (5'(locked_odd[6]) + 5'(locked_odd[7])));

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
      if ({received_odd, received_even} == 16'h0000 || {received_odd, received_even} == 16'hFFFF)
        constant <= 1'b1;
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
