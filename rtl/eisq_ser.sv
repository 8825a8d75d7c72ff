// 16:8 stage

module eisq_ser (
  input  logic        clk_ser, rst_n,
  input  logic        word_phase,
  input  logic [15:0] word,
  output logic [7:0]  bits
);

  logic [7:0] upper;

  // Take the word mid-period so that both clock domains have half a word of margin
  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      upper <= '0;
      bits  <= '0;
    end else if (word_phase) begin
      upper <= word[15:8];
      bits  <= word[7:0];
    end else begin
      bits  <= upper;
    end
  end

endmodule
