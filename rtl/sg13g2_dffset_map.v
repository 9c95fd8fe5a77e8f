//--------------------------------------------------------------------------------------------------
// sg13g2_dffset_map.v: set flop as a reset flop's Q_N
//--------------------------------------------------------------------------------------------------
// The kit has no set-only flop, and dfflibmap alone would put an inverter after Q. Store the
// complement in sg13g2_dfrbp_1 and drive the output from Q_N instead, because the S outputs of
// rot_decoder must have no logic after the flop. abc merges the inverter before D into the D logic.
module \$_DFF_PN1_ (input D, input C, input R, output Q);
  wire dn = ~D;
  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(dn), .RESET_B(R), .Q(), .Q_N(Q));
endmodule
