module herdcm_decode (
  input  logic [1:0] test,
  output logic       on_ctl1,
  output logic       on_ref1,
  output logic       on_ctl2
);

  // gate equations rather than a case, so an unknown code stays unknown in simulation
  assign on_ctl1 = ~test[1] &  test[0];
  assign on_ref1 =  test[1] & ~test[0];
  assign on_ctl2 =  test[1] &  test[0];

endmodule
