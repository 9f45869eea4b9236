// every select is gated by en and test, so with either low the selects stay off whatever tsel and qsel are
module test_ctrl (
  input  logic en,
  input  logic test,
  input  logic tsel,
  input  logic qsel,
  output logic awake,
  output logic awake_b,
  output logic hold,
  output logic hold_b,
  output logic sel_rep,
  output logic sel_rep_b,
  output logic sel_cm,
  output logic sel_cm_b,
  output logic sel_rep_q,
  output logic sel_rep_q_b,
  output logic sel_cm_q,
  output logic sel_cm_q_b
);

  // buffered enable to the analog blocks
  assign awake   = en;
  assign awake_b = ~en;

  assign hold   = en & test;
  assign hold_b = ~hold;

  // qsel picks the path, tsel low reads the replica current, tsel high the if common mode
  assign sel_rep   = en & test & ~qsel & ~tsel;
  assign sel_rep_b = ~sel_rep;
  assign sel_cm    = en & test & ~qsel & tsel;
  assign sel_cm_b  = ~sel_cm;

  // q path
  assign sel_rep_q   = en & test & qsel & ~tsel;
  assign sel_rep_q_b = ~sel_rep_q;
  assign sel_cm_q    = en & test & qsel & tsel;
  assign sel_cm_q_b  = ~sel_cm_q;

endmodule
