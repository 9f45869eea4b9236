// every select is gated by test, so an unknown tsel stays off the outputs in normal mode
module test_ctrl (
  input  logic test,
  input  logic tsel,
  output logic hold,
  output logic hold_b,
  output logic sel_rep,
  output logic sel_rep_b,
  output logic sel_cm,
  output logic sel_cm_b
);

  assign hold   = test;
  assign hold_b = ~test;

  // tsel low reads the replica current, tsel high the if common mode
  assign sel_rep   = test & ~tsel;
  assign sel_rep_b = ~sel_rep;
  assign sel_cm    = test & tsel;
  assign sel_cm_b  = ~sel_cm;

endmodule
