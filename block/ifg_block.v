// ifguard block: an 8-bit Johnson counter and an 8-bit shift register, written as cells, and a block code
module ifg_block (clk, din, count, dout, code);
  input clk;
  input din;
  output [7:0] count;
  output dout;
  output [1:0] code;

  wire [7:0] johnson;
  wire [7:0] shift;
  wire feedback;

  // Johnson counter: each stage takes the one before it, the first takes the last inverted
  ifg_inv_2 u_feedback (.A(johnson[7]), .Y(feedback));
  ifg_dice_dff_1 u_johnson_0 (.CLK(clk), .D(feedback), .Q(johnson[0]));
  ifg_dice_dff_1 u_johnson_1 (.CLK(clk), .D(johnson[0]), .Q(johnson[1]));
  ifg_dice_dff_1 u_johnson_2 (.CLK(clk), .D(johnson[1]), .Q(johnson[2]));
  ifg_dice_dff_1 u_johnson_3 (.CLK(clk), .D(johnson[2]), .Q(johnson[3]));
  ifg_dice_dff_1 u_johnson_4 (.CLK(clk), .D(johnson[3]), .Q(johnson[4]));
  ifg_dice_dff_1 u_johnson_5 (.CLK(clk), .D(johnson[4]), .Q(johnson[5]));
  ifg_dice_dff_1 u_johnson_6 (.CLK(clk), .D(johnson[5]), .Q(johnson[6]));
  ifg_dice_dff_1 u_johnson_7 (.CLK(clk), .D(johnson[6]), .Q(johnson[7]));

  // Shift register from din
  ifg_dice_dff_1 u_shift_0 (.CLK(clk), .D(din), .Q(shift[0]));
  ifg_dice_dff_1 u_shift_1 (.CLK(clk), .D(shift[0]), .Q(shift[1]));
  ifg_dice_dff_1 u_shift_2 (.CLK(clk), .D(shift[1]), .Q(shift[2]));
  ifg_dice_dff_1 u_shift_3 (.CLK(clk), .D(shift[2]), .Q(shift[3]));
  ifg_dice_dff_1 u_shift_4 (.CLK(clk), .D(shift[3]), .Q(shift[4]));
  ifg_dice_dff_1 u_shift_5 (.CLK(clk), .D(shift[4]), .Q(shift[5]));
  ifg_dice_dff_1 u_shift_6 (.CLK(clk), .D(shift[5]), .Q(shift[6]));
  ifg_dice_dff_1 u_shift_7 (.CLK(clk), .D(shift[6]), .Q(shift[7]));

  // Output drivers
  ifg_buf_4 u_count_0 (.A(johnson[0]), .X(count[0]));
  ifg_buf_4 u_count_1 (.A(johnson[1]), .X(count[1]));
  ifg_buf_4 u_count_2 (.A(johnson[2]), .X(count[2]));
  ifg_buf_4 u_count_3 (.A(johnson[3]), .X(count[3]));
  ifg_buf_4 u_count_4 (.A(johnson[4]), .X(count[4]));
  ifg_buf_4 u_count_5 (.A(johnson[5]), .X(count[5]));
  ifg_buf_4 u_count_6 (.A(johnson[6]), .X(count[6]));
  ifg_buf_4 u_count_7 (.A(johnson[7]), .X(count[7]));
  ifg_buf_4 u_dout (.A(shift[7]), .X(dout));

  // Block code, a constant that synthesis maps to the platform's tie cells
  assign code = 2'b10;
endmodule
