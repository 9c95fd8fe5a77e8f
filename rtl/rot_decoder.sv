// rot_decoder: decoder of the 7-bit current-efficient baseband phase rotator.
//
// PHASE[6:0] sets theta = PHASE * 2.8125 deg. The generated table (rot_table.svh, from rtl/gen_table.py)
// gives the DAC weights DA ~ 63|cos(theta + 45)|, DB ~ 63|sin(theta + 45)|; the sign bits come from the
// integer code k = (PHASE + 16) mod 128: sc = (32 <= k < 96), ss = (k >= 64), on the integer code, so codes
// whose weight is exactly zero (16, 48, 80, 112) get a defined sign.
// Per symbol (I_DATA, Q_DATA; 1 -> +1, 0 -> -1): route = (I == Q) sends DAC A to I and B to Q, else A to Q
// and B to I; A positive = Q xor sc, B positive = I xor ss. A positive output is current into the
// minus-side load (a sink lowers its own node), so:
//   S0..S3 = A to OIP, OIM, OQP, OQM;  S4..S7 = B to OIP, OIM, OQP, OQM.
//
// Timing: PHASE (as its decoded weights and sign bits) and the data are registered at CLK; S[7:0] and the
// weights change one cycle after the edge that sampled them (one cycle of latency). Each S output is a
// flop output with no logic after it, so CLK-to-S is one clock-to-Q.
//
// Reset (RST_N low, asynchronous) keeps the weights: DA and DB then follow the table at the PHASE pins
// combinationally, so a DC operating point in reset holds the setting and
// no weight change is left to settle when a transient starts; S is forced to the
// legal state S1 + S7 (A into OIM, B into OQM). Every flop has an asynchronous reset, so the state at DC
// in reset is defined. After release, S follows the data from the first edge; DA and DB switch from the
// pins' table to the registered weights at the second edge, when the registered weights (loaded at the
// first) already hold the same value for a steady PHASE.
`timescale 1ns / 1ps

module rot_decoder (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [6:0] PHASE,
  input  logic       I_DATA,
  input  logic       Q_DATA,
  output logic [5:0] DA,
  output logic [5:0] DB,
  output logic [7:0] S
);

`include "rot_table.svh"

  localparam logic [7:0] S_RESET = 8'b1000_0010;   // S1 (A positive to I), S7 (B positive to Q)

  // ---- decode at the pins: weights and sign bits of the integer code
  // quad = k[6:5] of k = (PHASE + 16) mod 128, the quadrant of theta + 45 deg: adding 16 carries into
  // bit 5 exactly when PHASE[4] is set
  logic [1:0]  quad;
  logic [11:0] w_pins;
  logic        sc, ss;
  assign quad   = PHASE[6:5] + {1'b0, PHASE[4]};    // mod 4 by width
  assign sc     = quad[1] ^ quad[0];                // 32 <= k < 96
  assign ss     = quad[1];                          // k >= 64
  assign w_pins = rot_table(PHASE);

  // ---- next switch state from the data and the sign bits that go with the weights loaded at the same edge
  logic       route, apos, bpos;
  logic [7:0] s_next;
  assign route = ~(I_DATA ^ Q_DATA);
  assign apos  = Q_DATA ^ sc;
  assign bpos  = I_DATA ^ ss;
  always_comb begin
    s_next = 8'b0;
    if (route) begin
      s_next[apos ? 1 : 0] = 1'b1;                  // A to I
      s_next[bpos ? 7 : 6] = 1'b1;                  // B to Q
    end else begin
      s_next[apos ? 3 : 2] = 1'b1;                  // A to Q
      s_next[bpos ? 5 : 4] = 1'b1;                  // B to I
    end
  end

  // ---- registers
  logic [7:0]  s_q;
  logic [11:0] w_q;
  logic [1:0]  vld;                                 // edges since release: 0, 1, 2+

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) s_q <= S_RESET;
    else        s_q <= s_next;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) vld <= 2'b00;
    else        vld <= {vld[0], 1'b1};

  // cleared in reset so that every flop is defined at DC; DA and DB do not show it (they show w_pins
  // until vld[1]), so reset does not clear the weights at the outputs
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) w_q <= 12'd0;
    else        w_q <= w_pins;

  assign S  = s_q;
  assign DA = vld[1] ? w_q[11:6] : w_pins[11:6];
  assign DB = vld[1] ? w_q[5:0]  : w_pins[5:0];

endmodule
