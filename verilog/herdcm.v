// Behavioural view of the herdcm macro for a digital top level. Icarus
// (__ICARUS__) sees INP, INN, OUTP, OUTN and ATB as real ports and simulates
// them. Every other tool, and Icarus for IBIAS and the supplies, sees wires
// with nothing behind them. Compile with -g2012 in Icarus.

`default_nettype none
`timescale 1ns / 1ps

module herdcm #(
  parameter real SUPPLY = 1.8,
  // test bus levels at tt, as the datasheet gives them
  parameter real CTL1_LEVEL = 0.605,
  parameter real CTL1_LEVEL_WIDE = 0.559,
  parameter real REF1_LEVEL = 0.948,
  parameter real CTL2_LEVEL = 0.784
) (
`ifdef USE_POWER_PINS
  inout  wire VDD,
  inout  wire VSS,
`endif
`ifdef __ICARUS__
  input  real INP,
  input  real INN,
  output real OUTP,
  output real OUTN,
`else
  input  wire INP,
  input  wire INN,
  output wire OUTP,
  output wire OUTN,
`endif
  inout  wire IBIAS,
  input  wire WIDE,
  input  wire TEST1,
  input  wire TEST0,
`ifdef __ICARUS__
  output real ATB
`else
  inout  wire ATB
`endif
);

  // test decode, same gate equations as rtl/herdcm_decode.sv
  wire on_ctl1 = ~TEST1 &  TEST0;
  wire on_ref1 =  TEST1 & ~TEST0;
  wire on_ctl2 =  TEST1 &  TEST0;

  // an open WIDE reads low, as the pin's weak pull-down holds it
  wire wide_setting = (WIDE === 1'b1);

`ifdef __ICARUS__
  function real rail(input real level);
    rail = level > SUPPLY ? SUPPLY : level < 0.0 ? 0.0 : level;
  endfunction

  // INP and INN stand for the sources of the gain-2 network (20 kOhm in,
  // 40 kOhm back), not for the amplifier's virtual grounds
  assign OUTP = rail(SUPPLY / 2.0 + (INP - INN));
  assign OUTN = rail(SUPPLY / 2.0 - (INP - INN));

  // a real port can't float, so the isolated bus reads 0.0
  assign ATB = on_ctl1 === 1'b1 ? (wide_setting ? CTL1_LEVEL_WIDE : CTL1_LEVEL)
             : on_ref1 === 1'b1 ? REF1_LEVEL
             : on_ctl2 === 1'b1 ? CTL2_LEVEL
             : 0.0;
`endif

endmodule

`default_nettype wire
