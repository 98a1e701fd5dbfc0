`timescale 1ns / 1ps

module herdcm_decode_tb;

  localparam int CODES = 4;
  localparam int RESET_CHECKS = 1 + CODES;
  localparam int TRANSITION_CHECKS = 2 * CODES * (CODES - 1);
  localparam int EXPECTED_CHECKS = RESET_CHECKS + TRANSITION_CHECKS;
  localparam time SETTLE = 5ns;

  logic [1:0] test;
  logic       on_ctl1;
  logic       on_ref1;
  logic       on_ctl2;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  herdcm_decode dut (
    .test(test),
    .on_ctl1(on_ctl1),
    .on_ref1(on_ref1),
    .on_ctl2(on_ctl2)
  );

  // reference model, enables as {ctl2, ref1, ctl1}
  function automatic logic [2:0] expected_enables(input logic [1:0] code);
    return code == 2'd0 ? 3'b000 : 3'b001 << (code - 2'd1);
  endfunction

  task automatic apply(input logic [1:0] code);
    test = code;
    #SETTLE;
  endtask

  task automatic check(input string step);
    logic [2:0] enables;
    logic [2:0] expected;

    enables = {on_ctl2, on_ref1, on_ctl1};
    expected = expected_enables(test);
    checks++;
    if ($isunknown(enables)) begin
      unknown_outputs++;
      failures++;
      $display("unknown: %s, test=%b, {ctl2, ref1, ctl1}=%b", step, test, enables);
    end else if (enables !== expected) begin
      failures++;
      $display("mismatch: %s, test=%b, {ctl2, ref1, ctl1}=%b, expected %b", step, test, enables, expected);
    end
  endtask

  initial begin
    // reset: test is left unknown at time 0
    #SETTLE;
    apply(2'b00);
    check("reset to 00");
    for (int code = 0; code < CODES; code++) begin
      apply(code[1:0]);
      check($sformatf("after reset, code %0d", code));
    end

    // every ordered transition between distinct codes
    for (int from = 0; from < CODES; from++) begin
      for (int to = 0; to < CODES; to++) begin
        if (from == to) continue;
        apply(from[1:0]);
        check($sformatf("transition %0d to %0d, before", from, to));
        apply(to[1:0]);
        check($sformatf("transition %0d to %0d, after", from, to));
      end
    end

    if (checks != EXPECTED_CHECKS) begin
      failures++;
      $display("check count %0d, expected %0d", checks, EXPECTED_CHECKS);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
