`timescale 1ns / 1ps

module test_ctrl_tb;

  // the gate-level run uses unit delays, so every vector is given time for a few cells in series
  localparam int SETTLE = 10;
  localparam int REPORT_LIMIT = 20;
  localparam int VECTORS = 256;

  logic en;
  logic test;
  logic tsel;
  logic qsel;
  wire awake, awake_b, hold, hold_b, sel_rep, sel_rep_b, sel_cm, sel_cm_b;
  wire sel_rep_q, sel_rep_q_b, sel_cm_q, sel_cm_q_b;

  test_ctrl dut (
    .en(en),
    .test(test),
    .tsel(tsel),
    .qsel(qsel),
    .awake(awake),
    .awake_b(awake_b),
    .hold(hold),
    .hold_b(hold_b),
    .sel_rep(sel_rep),
    .sel_rep_b(sel_rep_b),
    .sel_cm(sel_cm),
    .sel_cm_b(sel_cm_b),
    .sel_rep_q(sel_rep_q),
    .sel_rep_q_b(sel_rep_q_b),
    .sel_cm_q(sel_cm_q),
    .sel_cm_q_b(sel_cm_q_b)
  );

  wire [11:0] outputs = {awake, awake_b, hold, hold_b, sel_rep, sel_rep_b, sel_cm, sel_cm_b,
                        sel_rep_q, sel_rep_q_b, sel_cm_q, sel_cm_q_b};

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  // 4-state gates of the reference, with z read as x
  function automatic logic known(logic value);
    case (value)
      1'b0: return 1'b0;
      1'b1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic logic known_not(logic value);
    case (value)
      1'b0: return 1'b1;
      1'b1: return 1'b0;
      default: return 1'bx;
    endcase
  endfunction

  // a low input decides the and, however unknown the other is
  function automatic logic known_and(logic first, logic second);
    if (first === 1'b0 || second === 1'b0) return 1'b0;
    if (first === 1'b1 && second === 1'b1) return 1'b1;
    return 1'bx;
  endfunction

  // reference model, bits as in outputs
  function automatic logic [11:0] reference(logic en_in, logic test_in, logic tsel_in, logic qsel_in);
    logic hold_in, path_i, path_q, rep_in, cm_in, rep_q, cm_q;
    hold_in = known_and(en_in, test_in);
    path_i = known_and(hold_in, known_not(qsel_in));
    path_q = known_and(hold_in, qsel_in);
    rep_in = known_and(path_i, known_not(tsel_in));
    cm_in = known_and(path_i, tsel_in);
    rep_q = known_and(path_q, known_not(tsel_in));
    cm_q = known_and(path_q, tsel_in);
    return {known(en_in), known_not(en_in), hold_in, known_not(hold_in),
            rep_in, known_not(rep_in), cm_in, known_not(cm_in),
            rep_q, known_not(rep_q), cm_q, known_not(cm_q)};
  endfunction

  // an x in the reference accepts x or z; a known bit must match exactly
  function automatic bit agrees(logic [11:0] got, logic [11:0] expected);
    for (int i = 0; i < 12; i++) begin
      if (expected[i] === 1'bx) begin
        if (got[i] === 1'b0 || got[i] === 1'b1) return 0;
      end else if (got[i] !== expected[i]) begin
        return 0;
      end
    end
    return 1;
  endfunction

  // never two selects on at once, exactly one in test mode with tsel and qsel driven, none with en or test low
  function automatic bit one_path(logic [3:0] selects, logic en_in, logic test_in, logic tsel_in, logic qsel_in);
    int on = 0;
    for (int i = 0; i < 4; i++)
      if (selects[i] === 1'b1) on++;
    if (en_in === 1'b0 || test_in === 1'b0) return on == 0;
    if (en_in === 1'b1 && test_in === 1'b1 && known(tsel_in) !== 1'bx && known(qsel_in) !== 1'bx) return on == 1;
    return on <= 1;
  endfunction

  function automatic int unknown_bits(logic [11:0] value);
    int count = 0;
    for (int i = 0; i < 12; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic logic level(int code);
    case (code)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic apply_and_check(int vector);
    logic [11:0] expected;
    en = level(vector / 64);
    test = level(vector / 16 % 4);
    tsel = level(vector / 4 % 4);
    qsel = level(vector % 4);
    #SETTLE;
    expected = reference(en, test, tsel, qsel);
    checks++;
    if (!agrees(outputs, expected) || !one_path({sel_rep, sel_cm, sel_rep_q, sel_cm_q}, en, test, tsel, qsel)) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("tb: mismatch en=%b test=%b tsel=%b qsel=%b outputs=%b expected=%b", en, test, tsel, qsel,
                 outputs, expected);
    end
  endtask

  task automatic count_unknowns();
    #SETTLE;
    reset_unknowns += unknown_bits(outputs);
  endtask

  initial begin
    // power-up: en pulled low, test, tsel and qsel not yet driven, then left floating
    en = 1'b0;
    test = 1'bx;
    tsel = 1'bx;
    qsel = 1'bx;
    count_unknowns();
    test = 1'bz;
    tsel = 1'bz;
    qsel = 1'bz;
    count_unknowns();

    // enabled with test pulled low, tsel and qsel not yet driven, then left floating
    en = 1'b1;
    test = 1'b0;
    tsel = 1'bx;
    qsel = 1'bx;
    count_unknowns();
    tsel = 1'bz;
    qsel = 1'bz;
    count_unknowns();

    // every ordered pair of the input vectors, both ends checked
    for (int from = 0; from < VECTORS; from++)
      for (int to = 0; to < VECTORS; to++) begin
        apply_and_check(from);
        apply_and_check(to);
      end

    $display("tb: checks = %0d", checks);
    $display("tb: failures = %0d", failures);
    $display("tb: reset_unknowns = %0d", reset_unknowns);
    $display("tb: done");
    $finish;
  end

endmodule
