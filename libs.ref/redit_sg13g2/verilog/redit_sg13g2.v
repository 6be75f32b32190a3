// redit_sg13g2: written by redit.views.verilog from the catalog and redit_sg13g2_typ_1p20V_27C.lib
`timescale 1ns/1ps
`celldefine
module redit_and2_1 (A, B, X);
  input A, B;
  output X;
  assign X = (A & B);
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => X) = (0.113, 0.098);
    (B => X) = (0.118, 0.104);
  endspecify
endmodule

module redit_buf_1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => X) = (0.093, 0.094);
  endspecify
endmodule

module redit_buf_2 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => X) = (0.086, 0.091);
  endspecify
endmodule

module redit_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => Y) = (0.057, 0.051);
  endspecify
endmodule

module redit_inv_2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => Y) = (0.039, 0.036);
  endspecify
endmodule

module redit_mux2_1 (A0, A1, S, X);
  input A0, A1, S;
  output X;
  assign X = ((A0 & ~S) | (A1 & S));
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A0 => X) = (0.143, 0.153);
    (A1 => X) = (0.131, 0.158);
    if (A0 & ~A1) (S => X) = (0.178, 0.198);
    if (~A0 & A1) (S => X) = (0.120, 0.126);
    ifnone (S => X) = (0.178, 0.198);
  endspecify
endmodule

module redit_nand2_1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A & B);
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => Y) = (0.061, 0.080);
    (B => Y) = (0.065, 0.085);
  endspecify
endmodule

module redit_nor2_1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A | B);
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => Y) = (0.107, 0.057);
    (B => Y) = (0.102, 0.053);
  endspecify
endmodule

module redit_or2_1 (A, B, X);
  input A, B;
  output X;
  assign X = (A | B);
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A => X) = (0.100, 0.140);
    (B => X) = (0.095, 0.134);
  endspecify
endmodule

module redit_xnor2_1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A ^ B);
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    if (~B) (A => Y) = (0.131, 0.107);
    if (B) (A => Y) = (0.118, 0.129);
    ifnone (A => Y) = (0.139, 0.129);
    if (~A) (B => Y) = (0.124, 0.098);
    if (A) (B => Y) = (0.122, 0.137);
    ifnone (B => Y) = (0.139, 0.137);
  endspecify
endmodule

module redit_xor2_1 (A, B, X);
  input A, B;
  output X;
  assign X = (A ^ B);
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    if (~B) (A => X) = (0.155, 0.152);
    if (B) (A => X) = (0.116, 0.092);
    ifnone (A => X) = (0.155, 0.152);
    if (~A) (B => X) = (0.143, 0.145);
    if (A) (B => X) = (0.124, 0.096);
    ifnone (B => X) = (0.143, 0.145);
  endspecify
endmodule

`endcelldefine
