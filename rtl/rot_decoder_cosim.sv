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

  // Pulse reset low from 1 ps to 2 ps, after the co-simulation has started: d_cosim passes on only
  // the output changes made after its start, and RST_N may still be unknown inside Icarus at time 0,
  // so this pulse is what sets the outputs to their reset values before the deck releases reset.
  logic por_n = 1'b1;
  initial begin
    #0.001 por_n = 1'b0;
    #0.001 por_n = 1'b1;
  end

  rot_decoder u_dec (.CLK, .RST_N(RST_N & por_n), .PHASE, .I_DATA, .Q_DATA, .DA, .DB, .S);

endmodule
