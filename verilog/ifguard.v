// ifguard cell models: written by make model (python -m ifguard.verilog) from build/lib/ifguard_typ_1p20V_25C.lib; do not edit
// Every specify delay is the typ_1p20V_25C table entry at the input slew and load named above it.
`timescale 1ns/1ps

module ifg_buf_4 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    // cell_rise and cell_fall at input slew 0.0966 ns, load 0.0936 pF
    (A +=> X) = (0.1548, 0.1378);
  endspecify
endmodule

module ifg_dice_dff_1 (Q, CLK, D);
  output Q;
  input CLK;
  input D;
  reg IQ, notifier;

  always @(posedge CLK) IQ <= D;
  buf (Q, IQ);

  specify
    // cell_rise and cell_fall at clock slew 0.0966 ns, load 0.0234 pF
    (posedge CLK => (Q +: D)) = (0.2751, 0.3111);
    // setup, hold and pulse widths at data and clock slews of 0.0966 ns, between the table's points
    $setuphold(posedge CLK, posedge D, 0.1607, -0.1503, notifier);
    $setuphold(posedge CLK, negedge D, 0.2061, -0.1982, notifier);
    $width(posedge CLK, 0.2320);
    $width(negedge CLK, 0.2641);
  endspecify
endmodule

// ifg_fill_1: it has no logic
module ifg_fill_1 ();
endmodule

// ifg_fill_4: it has no logic
module ifg_fill_4 ();
endmodule

module ifg_inv_2 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    // cell_rise and cell_fall at input slew 0.0966 ns, load 0.0468 pF
    (A -=> Y) = (0.1350, 0.0947);
  endspecify
endmodule

// ifg_tap: it has no logic
module ifg_tap ();
endmodule

module ifg_tiehi (L_HI);
  output L_HI;

  assign L_HI = 1'b1;
endmodule

module ifg_tielo (L_LO);
  output L_LO;

  assign L_LO = 1'b0;
endmodule
