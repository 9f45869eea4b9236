`timescale 1ns / 1ps

module test_ctrl_tb;

  // the gate-level run uses unit delays, so every vector is given time for a few cells in series
  localparam int SETTLE = 10;
  localparam int REPORT_LIMIT = 20;

  logic test;
  logic tsel;
  wire hold, hold_b, sel_rep, sel_rep_b, sel_cm, sel_cm_b;

  test_ctrl dut (
    .test(test),
    .tsel(tsel),
    .hold(hold),
    .hold_b(hold_b),
    .sel_rep(sel_rep),
    .sel_rep_b(sel_rep_b),
    .sel_cm(sel_cm),
    .sel_cm_b(sel_cm_b)
  );

  wire [5:0] outputs = {hold, hold_b, sel_rep, sel_rep_b, sel_cm, sel_cm_b};

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  // reference model, one row per mode, bits as in outputs
  function automatic logic [5:0] reference(logic test_in, logic tsel_in);
    case (test_in)
      1'b0: return 6'b01_01_01;
      1'b1:
        case (tsel_in)
          1'b0: return 6'b10_10_01;
          1'b1: return 6'b10_01_10;
          default: return 6'b10_xx_xx;
        endcase
      // test unknown: hold is unknown, but a known tsel still keeps the other select off
      default:
        case (tsel_in)
          1'b0: return 6'bxx_xx_01;
          1'b1: return 6'bxx_01_xx;
          default: return 6'bxx_xx_xx;
        endcase
    endcase
  endfunction

  // an x in the reference accepts x or z; a known bit must match exactly
  function automatic bit agrees(logic [5:0] got, logic [5:0] expected);
    for (int i = 0; i < 6; i++) begin
      if (expected[i] === 1'bx) begin
        if (got[i] === 1'b0 || got[i] === 1'b1) return 0;
      end else if (got[i] !== expected[i]) begin
        return 0;
      end
    end
    return 1;
  endfunction

  function automatic int unknown_bits(logic [5:0] value);
    int count = 0;
    for (int i = 0; i < 6; i++)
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
    logic [5:0] expected;
    test = level(vector / 4);
    tsel = level(vector % 4);
    #SETTLE;
    expected = reference(test, tsel);
    checks++;
    if (!agrees(outputs, expected)) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("tb: mismatch test=%b tsel=%b outputs=%b expected=%b", test, tsel, outputs, expected);
    end
  endtask

  initial begin
    // power-up: test pulled low, tsel not yet driven, then left floating
    test = 1'b0;
    tsel = 1'bx;
    #SETTLE;
    reset_unknowns += unknown_bits(outputs);
    tsel = 1'bz;
    #SETTLE;
    reset_unknowns += unknown_bits(outputs);

    // every ordered pair of the 16 input vectors, both ends checked
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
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
