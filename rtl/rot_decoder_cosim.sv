//--------------------------------------------------------------------------------------------------
// rot_decoder_cosim.sv: rot_decoder as ngspice co-simulates it
//--------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module rot_decoder_cosim (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [6:0] PHASE,
  input  logic       I_DATA,
  input  logic       Q_DATA,
  output logic [5:0] DA,
  output logic [5:0] DB,
  output logic [7:0] S
);

  logic [5:0] da, db;
  logic [7:0] s;
  rot_decoder u_dec (.CLK, .RST_N, .PHASE, .I_DATA, .Q_DATA, .DA(da), .DB(db), .S(s));

  // d_cosim passes on only output changes made after the co-simulation starts, and the decoder's
  // reset state is set at time 0, so the outputs are held at 0 for the first picosecond: their
  // first values then reach the bridges as changes, before the deck releases reset.
  logic started = 1'b0;
  initial #0.001 started = 1'b1;
  assign DA = started ? da : 6'd0;
  assign DB = started ? db : 6'd0;
  assign S  = started ? s  : 8'd0;

endmodule
