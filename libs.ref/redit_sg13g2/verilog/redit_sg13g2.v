// redit_sg13g2: written by redit.views.verilog from the catalog and redit_sg13g2_typ_1p20V_27C.lib
`timescale 1ns/1ps
`celldefine
module redit_mux2_1 (A0, A1, S, X);
  input A0, A1, S;
  output X;
  assign X = ((A0 & ~S) | (A1 & S));
  specify
    // (rise, fall) ns from redit_sg13g2_typ_1p20V_27C.lib at 50 ps slew, 10 fF load
    (A0 => X) = (0.135, 0.142);
    (A1 => X) = (0.123, 0.148);
    if (A0 & ~A1) (S => X) = (0.167, 0.183);
    if (~A0 & A1) (S => X) = (0.113, 0.117);
    ifnone (S => X) = (0.167, 0.183);
  endspecify
endmodule

`endcelldefine
