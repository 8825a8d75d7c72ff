// Register read path

module eisq_read #(
  parameter int DQ_COUNT = 8
) (
  input  logic                     clk, rst_n,
  input  logic [7:0]               reg_addr,
  output logic [15:0]              reg_rdata,

  // Registers
  input  logic                     ctrl_prbs15, ctrl_zq, ctrl_search, ctrl_centre, ctrl_vref,
  input  logic [7:0]               word_limit, compare_limit,
  input  logic [5:0]               zq_pu, zq_pd, expected,
  input  logic [2:0]               check_dq,
  input  logic [1:0]               strobe_coarse,
  input  logic [6:0]               strobe_fine, strobe_span,
  input  logic [DQ_COUNT-1:0][2:0] eq_amp,
  input  logic [DQ_COUNT-1:0][1:0] eq_phase,
  input  logic [DQ_COUNT-1:0][5:0] vref_set,
  input  logic [DQ_COUNT-1:0][5:0] window_low, even_low, odd_low,
  input  logic [DQ_COUNT-1:0][6:0] window_len, even_len, odd_len,

  // Status and the continuous check
  input  logic [3:0]               pass_map,
  input  logic [2:0]               step,
  input  logic [3:0]               cause,
  input  logic                     clipped, busy, fail, done,
  input  logic [15:0]              errors, bits
);

  // A read takes three words: the address is registered; then the DQ's fields are chosen and
  // each window's high code and each slicer's centre sum are added and registered; then the
  // offset's subtraction and the last choice end in reg_rdata, valid on the third word edge
  // after the address
  typedef enum logic [3:0] {
    FIELD_NONE, FIELD_CTRL, FIELD_STATUS, FIELD_ZQ, FIELD_TIMEOUT, FIELD_STROBE, FIELD_CENTRE,
    FIELD_CHECK_DQ, FIELD_ERRORS, FIELD_BITS, FIELD_EQ, FIELD_VREF, FIELD_WINDOW, FIELD_EVEN, FIELD_ODD,
    FIELD_OFFSET
  } field_t;

  // Highest code of a window, and twice its centre (low + high), from its lowest code and length
  function automatic logic [5:0] high_code(input logic [5:0] low, input logic [6:0] length);
    return 6'(7'(low) + length - 7'd1);
  endfunction

  function automatic logic [7:0] centre_sum(input logic [5:0] low, input logic [6:0] length);
    return 8'(8'(low) + 8'(low) + 8'(length) - 8'd1);
  endfunction

  logic [7:0] read_addr, lane_offset;
  logic [DQ_COUNT-1:0] lane;
  logic [7:0] bus_offset;
  field_t     read_field;
  logic [2:0] read_amp;
  logic [1:0] read_phase;
  logic [5:0] read_vref, read_window_low, read_window_high, read_even_low, read_even_high;
  logic [5:0] read_odd_low, read_odd_high;
  logic [7:0] read_even_sum, read_odd_sum;
  logic       read_window_empty, read_even_empty, read_odd_empty;
  assign lane_offset = read_addr - 8'h10;
  assign bus_offset  = reg_addr - 8'h10;

  // The DQ is held one-hot, so that each of its bits selects one DQ's fields: with a binary
  // number each of three bits reached every DQ's fields, and their buffer trees set the slow
  // corner's setup slack on this path
  logic [2:0] lane_amp;
  logic [1:0] lane_phase;
  logic [5:0] lane_vref, lane_window_low, lane_even_low, lane_odd_low;
  logic [6:0] lane_window_len, lane_even_len, lane_odd_len;
  always_comb begin : lane_fields
    lane_amp        = '0;
    lane_phase      = '0;
    lane_vref       = '0;
    lane_window_low = '0;
    lane_window_len = '0;
    lane_even_low   = '0;
    lane_even_len   = '0;
    lane_odd_low    = '0;
    lane_odd_len    = '0;
    for (int n = 0; n < DQ_COUNT; n++) begin
      lane_amp        |= eq_amp[n] & {3{lane[n]}};
      lane_phase      |= eq_phase[n] & {2{lane[n]}};
      lane_vref       |= vref_set[n] & {6{lane[n]}};
      lane_window_low |= window_low[n] & {6{lane[n]}};
      lane_window_len |= window_len[n] & {7{lane[n]}};
      lane_even_low   |= even_low[n] & {6{lane[n]}};
      lane_even_len   |= even_len[n] & {7{lane[n]}};
      lane_odd_low    |= odd_low[n] & {6{lane[n]}};
      lane_odd_len    |= odd_len[n] & {7{lane[n]}};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin : read_choice
    if (!rst_n) begin
      read_addr         <= '0;
      lane              <= DQ_COUNT'(1);
      read_field        <= FIELD_NONE;
      read_amp          <= '0;
      read_phase        <= '0;
      read_vref         <= '0;
      read_window_low   <= '0;
      read_window_high  <= '0;
      read_window_empty <= 1'b1;
      read_even_low     <= '0;
      read_even_high    <= '0;
      read_even_sum     <= '0;
      read_even_empty   <= 1'b1;
      read_odd_low      <= '0;
      read_odd_high     <= '0;
      read_odd_sum      <= '0;
      read_odd_empty    <= 1'b1;
    end else begin
      read_addr         <= reg_addr;
      lane              <= DQ_COUNT'(1) << bus_offset[5:3];
      read_amp          <= lane_amp;
      read_phase        <= lane_phase;
      read_vref         <= lane_vref;
      read_window_low   <= lane_window_low;
      read_window_high  <= high_code(lane_window_low, lane_window_len);
      read_window_empty <= (lane_window_len == 7'd0);
      read_even_low     <= lane_even_low;
      read_even_high    <= high_code(lane_even_low, lane_even_len);
      read_even_sum     <= centre_sum(lane_even_low, lane_even_len);
      read_even_empty   <= (lane_even_len == 7'd0);
      read_odd_low      <= lane_odd_low;
      read_odd_high     <= high_code(lane_odd_low, lane_odd_len);
      read_odd_sum      <= centre_sum(lane_odd_low, lane_odd_len);
      read_odd_empty    <= (lane_odd_len == 7'd0);
      case (read_addr)
        8'h00:   read_field <= FIELD_CTRL;
        8'h01:   read_field <= FIELD_STATUS;
        8'h02:   read_field <= FIELD_ZQ;
        8'h03:   read_field <= FIELD_TIMEOUT;
        8'h04:   read_field <= FIELD_STROBE;
        8'h05:   read_field <= FIELD_CENTRE;
        8'h06:   read_field <= FIELD_CHECK_DQ;
        8'h07:   read_field <= FIELD_ERRORS;
        8'h08:   read_field <= FIELD_BITS;
        default: begin
          read_field <= FIELD_NONE;
          if (lane_offset < 8'h40) begin
            case (lane_offset[2:0])
              3'd0:    read_field <= FIELD_EQ;
              3'd1:    read_field <= FIELD_VREF;
              3'd2:    read_field <= FIELD_WINDOW;
              3'd3:    read_field <= FIELD_EVEN;
              3'd4:    read_field <= FIELD_ODD;
              3'd5:    read_field <= FIELD_OFFSET;
              default: ;
            endcase
          end
        end
      endcase
    end
  end

  // A window reads as its high and low codes, or 0x8000 when empty; an offset as the slicer's
  // centre less CENTRE in half VREF steps, or 0x80 when empty
  logic [15:0] window_read, even_read, odd_read;
  logic [7:0]  even_offset, odd_offset;
  assign window_read = read_window_empty ? 16'h8000 : {2'b00, read_window_high, 2'b00, read_window_low};
  assign even_read   = read_even_empty ? 16'h8000 : {2'b00, read_even_high, 2'b00, read_even_low};
  assign odd_read    = read_odd_empty ? 16'h8000 : {2'b00, read_odd_high, 2'b00, read_odd_low};
  assign even_offset = read_even_empty ? 8'h80 : read_even_sum - {1'b0, expected, 1'b0};
  assign odd_offset  = read_odd_empty ? 8'h80 : read_odd_sum - {1'b0, expected, 1'b0};

  always_ff @(posedge clk or negedge rst_n) begin : read_back
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (read_field)
        FIELD_CTRL:     reg_rdata <= {10'd0, ctrl_vref, ctrl_centre, ctrl_search, ctrl_zq, ctrl_prbs15, 1'b0};
        FIELD_STATUS:   reg_rdata <= {1'b0, pass_map, step, cause, clipped, busy, fail, done};
        FIELD_ZQ:       reg_rdata <= {2'b00, zq_pd, 2'b00, zq_pu};
        FIELD_TIMEOUT:  reg_rdata <= {compare_limit, word_limit};
        FIELD_STROBE:   reg_rdata <= {strobe_span, strobe_fine, strobe_coarse};
        FIELD_CENTRE:   reg_rdata <= {10'd0, expected};
        FIELD_CHECK_DQ: reg_rdata <= {13'd0, check_dq};
        FIELD_ERRORS:   reg_rdata <= errors;
        FIELD_BITS:     reg_rdata <= bits;
        FIELD_EQ:       reg_rdata <= {10'd0, read_phase, 1'b0, read_amp};
        FIELD_VREF:     reg_rdata <= {10'd0, read_vref};
        FIELD_WINDOW:   reg_rdata <= window_read;
        FIELD_EVEN:     reg_rdata <= even_read;
        FIELD_ODD:      reg_rdata <= odd_read;
        FIELD_OFFSET:   reg_rdata <= {odd_offset, even_offset};
        default:        reg_rdata <= '0;
      endcase
    end
  end

endmodule
