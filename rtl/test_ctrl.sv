// every select is gated by en and test, so with either low the selects stay off whatever tsel is
module test_ctrl (
  input  logic en,
  input  logic test,
  input  logic tsel,
  output logic awake,
  output logic awake_b,
  output logic hold,
  output logic hold_b,
  output logic sel_rep,
  output logic sel_rep_b,
  output logic sel_cm,
  output logic sel_cm_b
);

  // buffered enable to the analog blocks
  assign awake   = en;
  assign awake_b = ~en;

  assign hold   = en & test;
  assign hold_b = ~hold;

  // tsel low reads the replica current, tsel high the if common mode
  assign sel_rep   = en & test & ~tsel;
  assign sel_rep_b = ~sel_rep;
  assign sel_cm    = en & test & tsel;
  assign sel_cm_b  = ~sel_cm;

endmodule
