// PRBS word generator

module eisq_prbs #(
  parameter logic [14:0] SEED = 15'h0001
) (
  input  logic        clk, rst_n,
  input  logic        reload,
  input  logic        prbs15,
  output logic [15:0] word
);

  // state[14] is the newest bit sent, word[0] the first bit of the word
  logic [14:0] state;
  logic [30:0] stream;

  // Run a[n] = a[n-order] ^ a[n-tap] over the next sixteen bits
  logic stream_bit [31];
  for (genvar k = 0; k < 15; k++) begin : g_state
    assign stream_bit[k] = state[k];
  end
  for (genvar k = 15; k < 31; k++) begin : g_bit
    assign stream_bit[k] = prbs15 ? stream_bit[k-15] ^ stream_bit[k-14] : stream_bit[k-7] ^ stream_bit[k-6];
  end
  for (genvar k = 0; k < 31; k++) begin : g_pack
    assign stream[k] = stream_bit[k];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else if (reload) begin
      state <= SEED;
      word  <= '0;
    end else begin
      state <= stream[30:16];
      word  <= stream[30:15];
    end
  end

endmodule
