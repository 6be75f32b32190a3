// redit_sg13g2: written by redit.views.verilog from the catalog and redit_sg13g2_seq_typ_1p20V_27C.lib
`timescale 1ns/1ps
`celldefine
module redit_dfq_1 (CLK, D, Q);
  input CLK, D;
  output Q;
  reg IQ, notifier;
  wire delayed_CLK, delayed_D;
  always @(posedge delayed_CLK)
    IQ <= delayed_D;
  always @(notifier) IQ <= 1'bx;   // a timing check failed: the state is unknown
  buf (Q, IQ);
  specify
    // delays (rise, fall) ns from redit_sg13g2_seq_typ_1p20V_27C.lib at 50 ps slew, 10 fF; limits at 50 ps on both pins
    (posedge CLK => (Q +: D)) = (0.179, 0.184);
    $setuphold(posedge CLK, posedge D, -0.004, 0.053, notifier,,, delayed_CLK, delayed_D);
    $setuphold(posedge CLK, negedge D, 0.026, 0.019, notifier,,, delayed_CLK, delayed_D);
    $width(posedge CLK, 0.148, 0, notifier);
    $width(negedge CLK, 0.126, 0, notifier);
  endspecify
endmodule

module redit_dfrq_1 (CLK, D, RESET_B, Q);
  input CLK, D, RESET_B;
  output Q;
  reg IQ, notifier;
  wire delayed_CLK, delayed_D, delayed_RESET_B;
  always @(posedge delayed_CLK or negedge delayed_RESET_B)
    if (~delayed_RESET_B) IQ <= 1'b0;
    else IQ <= delayed_D;
  always @(notifier) IQ <= 1'bx;   // a timing check failed: the state is unknown
  buf (Q, IQ);
  specify
    // delays (rise, fall) ns from redit_sg13g2_seq_typ_1p20V_27C.lib at 50 ps slew, 10 fF; limits at 50 ps on both pins
    (posedge CLK => (Q +: D)) = (0.200, 0.184);
    (negedge RESET_B => (Q +: 1'b0)) = (0.278, 0.278);
    $setuphold(posedge CLK, posedge D, 0.018, 0.052, notifier,,, delayed_CLK, delayed_D);
    $setuphold(posedge CLK, negedge D, 0.029, 0.021, notifier,,, delayed_CLK, delayed_D);
    $recrem(posedge RESET_B, posedge CLK, 0.004, 0.038, notifier,,, delayed_RESET_B, delayed_CLK);
    $width(posedge CLK, 0.148, 0, notifier);
    $width(negedge CLK, 0.141, 0, notifier);
    $width(negedge RESET_B, 0.241, 0, notifier);
  endspecify
endmodule

module redit_dlhq_1 (D, GATE, Q);
  input D, GATE;
  output Q;
  reg IQ, notifier;
  wire delayed_D, delayed_GATE;
  always @(delayed_D or delayed_GATE)
    if (delayed_GATE) IQ <= delayed_D;
  always @(notifier) IQ <= 1'bx;   // a timing check failed: the state is unknown
  buf (Q, IQ);
  specify
    // delays (rise, fall) ns from redit_sg13g2_seq_typ_1p20V_27C.lib at 50 ps slew, 10 fF; limits at 50 ps on both pins
    (posedge GATE => (Q +: D)) = (0.158, 0.166);
    (D => Q) = (0.116, 0.112);
    $setuphold(negedge GATE, posedge D, 0.025, -0.013, notifier,,, delayed_GATE, delayed_D);
    $setuphold(negedge GATE, negedge D, -0.008, 0.020, notifier,,, delayed_GATE, delayed_D);
    $width(posedge GATE, 0.111, 0, notifier);
  endspecify
endmodule

module redit_sdfq_1 (CLK, D, SCD, SCE, Q);
  input CLK, D, SCD, SCE;
  output Q;
  reg IQ, notifier;
  wire delayed_CLK, delayed_D, delayed_SCD, delayed_SCE;
  always @(posedge delayed_CLK)
    IQ <= ((delayed_D & ~delayed_SCE) | (delayed_SCD & delayed_SCE));
  always @(notifier) IQ <= 1'bx;   // a timing check failed: the state is unknown
  buf (Q, IQ);
  specify
    // delays (rise, fall) ns from redit_sg13g2_seq_typ_1p20V_27C.lib at 50 ps slew, 10 fF; limits at 50 ps on both pins
    if (~SCE) (posedge CLK => (Q +: D)) = (0.179, 0.184);
    if (SCE) (posedge CLK => (Q +: SCD)) = (0.179, 0.184);
    $setuphold(posedge CLK, posedge D, 0.045, 0.034, notifier,,, delayed_CLK, delayed_D);
    $setuphold(posedge CLK, negedge D, 0.066, -0.003, notifier,,, delayed_CLK, delayed_D);
    $setuphold(posedge CLK, posedge SCD, 0.049, 0.032, notifier,,, delayed_CLK, delayed_SCD);
    $setuphold(posedge CLK, negedge SCD, 0.061, 0.000, notifier,,, delayed_CLK, delayed_SCD);
    $setuphold(posedge CLK, posedge SCE, 0.066, -0.019, notifier,,, delayed_CLK, delayed_SCE);
    $setuphold(posedge CLK, negedge SCE, 0.054, 0.006, notifier,,, delayed_CLK, delayed_SCE);
    $width(posedge CLK, 0.147, 0, notifier);
    $width(negedge CLK, 0.150, 0, notifier);
  endspecify
endmodule

`endcelldefine
