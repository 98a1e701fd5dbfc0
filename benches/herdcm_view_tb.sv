`timescale 1ns / 1ps

module herdcm_view_tb;

  localparam int CODES = 4;
  localparam int DECODE_CHECKS = 1 + CODES + 2 * CODES * (CODES - 1);
  localparam int WIDE_CHECKS = CODES + 1;
  localparam int OUTPUT_CHECKS = 6;
  localparam int EXPECTED_CHECKS = DECODE_CHECKS + WIDE_CHECKS + OUTPUT_CHECKS;
  localparam time SETTLE = 5ns;
  localparam real SUPPLY = 1.8;
  localparam real TOLERANCE = 1e-9;

  reg  test1;
  reg  test0;
  reg  wide;
  real inp = 0.9;
  real inn = 0.9;
  real outp;
  real outn;
  real atb;
  wire ibias;
`ifdef USE_POWER_PINS
  wire vdd;
  wire vss;
`endif

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  herdcm dut (
`ifdef USE_POWER_PINS
    .VDD(vdd),
    .VSS(vss),
`endif
    .INP(inp),
    .INN(inn),
    .OUTP(outp),
    .OUTN(outn),
    .IBIAS(ibias),
    .WIDE(wide),
    .TEST1(test1),
    .TEST0(test0),
    .ATB(atb)
  );

  // reference model, enables as {ctl2, ref1, ctl1}
  function automatic logic [2:0] expected_enables(input logic [1:0] code);
    return code == 2'd0 ? 3'b000 : 3'b001 << (code - 2'd1);
  endfunction

  function automatic real expected_bus(input logic [1:0] code, input logic wide_on);
    case (code)
      2'd1: return wide_on ? 0.559 : 0.605;
      2'd2: return 0.948;
      2'd3: return 0.784;
      default: return 0.0;
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic apply(input logic [1:0] code);
    {test1, test0} = code;
    #SETTLE;
  endtask

  task automatic check_code(input string step);
    logic [2:0] enables;
    logic [2:0] expected;
    real level;

    enables = {dut.on_ctl2, dut.on_ref1, dut.on_ctl1};
    expected = expected_enables({test1, test0});
    level = expected_bus({test1, test0}, wide === 1'b1);
    checks++;
    if ($isunknown(enables)) begin
      unknown_outputs++;
      failures++;
      $display("unknown: %s, test=%b%b, {ctl2, ref1, ctl1}=%b", step, test1, test0, enables);
    end else if (enables !== expected) begin
      failures++;
      $display("mismatch: %s, test=%b%b, {ctl2, ref1, ctl1}=%b, expected %b", step, test1, test0, enables, expected);
    end else if (magnitude(atb - level) > TOLERANCE) begin
      failures++;
      $display("bus: %s, test=%b%b, wide=%b, ATB=%.4f V, expected %.4f V", step, test1, test0, wide, atb, level);
    end
  endtask

  task automatic check_outputs(input real difference);
    real high;
    real low;

    inp = SUPPLY / 2.0 + difference / 2.0;
    inn = SUPPLY / 2.0 - difference / 2.0;
    #SETTLE;
    high = SUPPLY / 2.0 + difference;
    low = SUPPLY / 2.0 - difference;
    high = high > SUPPLY ? SUPPLY : high < 0.0 ? 0.0 : high;
    low = low > SUPPLY ? SUPPLY : low < 0.0 ? 0.0 : low;
    checks++;
    if (magnitude(outp - high) > TOLERANCE || magnitude(outn - low) > TOLERANCE) begin
      failures++;
      $display("outputs: input %.3f V, OUTP=%.4f V, OUTN=%.4f V, expected %.4f V and %.4f V",
               difference, outp, outn, high, low);
    end
  endtask

  initial begin
    wide = 1'b0;

    // reset: TEST is left unknown at time 0
    #SETTLE;
    apply(2'b00);
    check_code("reset to 00");
    for (int code = 0; code < CODES; code++) begin
      apply(code[1:0]);
      check_code($sformatf("after reset, code %0d", code));
    end

    // every ordered transition between distinct codes
    for (int from = 0; from < CODES; from++) begin
      for (int to = 0; to < CODES; to++) begin
        if (from == to) continue;
        apply(from[1:0]);
        check_code($sformatf("transition %0d to %0d, before", from, to));
        apply(to[1:0]);
        check_code($sformatf("transition %0d to %0d, after", from, to));
      end
    end

    // wide setting, then WIDE left open
    wide = 1'b1;
    for (int code = 0; code < CODES; code++) begin
      apply(code[1:0]);
      check_code($sformatf("wide, code %0d", code));
    end
    wide = 1'bz;
    apply(2'b01);
    check_code("WIDE open, code 1");

    // gain of 2, then both rails
    apply(2'b00);
    check_outputs(0.0);
    check_outputs(0.1);
    check_outputs(-0.25);
    check_outputs(0.4);
    check_outputs(1.2);
    check_outputs(-1.2);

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
