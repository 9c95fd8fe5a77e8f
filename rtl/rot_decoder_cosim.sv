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

  rot_decoder u_dec (.CLK, .RST_N, .PHASE, .I_DATA, .Q_DATA, .DA, .DB, .S);

endmodule
