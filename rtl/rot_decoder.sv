//--------------------------------------------------------------------------------------------------
// rot_decoder.sv: phase code and symbol to DAC weights and switches
//--------------------------------------------------------------------------------------------------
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

  // S0..S3 route DAC A and S4..S7 DAC B to OIP, OIM, OQP, OQM. A positive output is current into the
  // minus-side load, because a sink lowers its own node.
  localparam logic [7:0] S_RESET = 8'b1000_0010;   // S1 (A positive to I), S7 (B positive to Q)

  // ---- reset as the flops see it
  // An RST_N held low from time 0 gives a simulator no edge, and with CLK idle the flops would stay
  // unknown; in simulation only, their reset is held high for the first delta so that it falls then.
  logic rst_n_flops;
`ifdef SYNTHESIS
  assign rst_n_flops = RST_N;
`else
  logic power_on = 1'b1;
  initial #0 power_on = 1'b0;
  assign rst_n_flops = RST_N | power_on;
`endif

  // ---- sign bits and weights of a code
  // The signs come from k = (p + 16) mod 128, not from the weights, so that the codes whose weight is
  // exactly zero (16, 48, 80, 112) still get a defined sign.
  function automatic logic [13:0] decode(input logic [6:0] p);       // {sc, ss, wa, wb}
    logic [6:0] k;
    k = p + 7'd16;
    decode = {k[6] ^ k[5], k[6], rot_table(p)};                      // sc: 32 <= k < 96, ss: k >= 64
  endfunction

  // ---- the code, taken up once in four edges
  // The table and the sign bits take about 1 ns at the slow library, more than a symbol. The code is
  // sampled into phase_s when count is 0; decoded_q follows it at every edge but is taken only when
  // count is 3, two cycles after the code moved (the flow's constraints name that path); the outputs
  // and the switches' sign bits change together from the next edge. A new code shows after the fifth
  // to the eighth edge from its arrival at the pins; the data keep one cycle of latency.
  logic [1:0]  count;
  logic        take, show, show_n;                  // count is 0, 3, 3 at this edge: decoded a cycle early
  logic [6:0]  phase_s;
  logic [13:0] decoded_q, shown_q;                  // {sc, ss, wa, wb}
  logic [11:0] w_out;
  logic        shown_ok, out_ok;

  always_ff @(posedge CLK or negedge rst_n_flops)
    if (!rst_n_flops) {count, take, show, show_n} <= 5'b00_1_0_1;
    else              {count, take, show, show_n} <= {count + 2'd1, count == 2'd3, count == 2'd2,
                                                      count != 2'd2};

  always_ff @(posedge CLK or negedge rst_n_flops)
    if (!rst_n_flops) phase_s <= 7'd0;
    else if (take)    phase_s <= PHASE;

  always_ff @(posedge CLK or negedge rst_n_flops)
    if (!rst_n_flops) decoded_q <= 14'd0;
    else              decoded_q <= decode(phase_s);

  // show and its complement show_n load seven flops each: at the slow library one flop cannot drive
  // all fourteen enables within a cycle, and synthesis would merge two equal copies
  always_ff @(posedge CLK or negedge rst_n_flops)
    if (!rst_n_flops) {shown_q[13], shown_q[11:6]} <= 7'd0;
    else if (show)    {shown_q[13], shown_q[11:6]} <= {decoded_q[13], decoded_q[11:6]};

  always_ff @(posedge CLK or negedge rst_n_flops)
    if (!rst_n_flops) {shown_q[12], shown_q[5:0]} <= 7'd0;
    else if (!show_n) {shown_q[12], shown_q[5:0]} <= {decoded_q[12], decoded_q[5:0]};

  always_ff @(posedge CLK or negedge rst_n_flops)
    if (!rst_n_flops) w_out <= 12'd0;
    else              w_out <= shown_q[11:0];

  always_ff @(posedge CLK or negedge rst_n_flops)
    if (!rst_n_flops) {shown_ok, out_ok} <= 2'b00;
    else              {shown_ok, out_ok} <= {shown_ok | show, shown_ok};

  // ---- switches from the data and the sign bits that go with the weights shown
  logic       route, apos, bpos;
  logic [7:0] s_next;
  assign route = ~(I_DATA ^ Q_DATA);
  assign apos  = Q_DATA ^ shown_q[13];
  assign bpos  = I_DATA ^ shown_q[12];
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

  // In reset and until the first code is shown, S holds S1 + S7 and DA, DB follow the table at the
  // PHASE pins, so an operating point taken in reset already holds the setting. The S flops' reset is
  // released by shown_ok, a flop, so that release is timed like data and their inputs need no enable.
  logic       s_rst_n;
  logic [7:0] s_q;
  assign s_rst_n = rst_n_flops & shown_ok;
  always_ff @(posedge CLK or negedge s_rst_n)
    if (!s_rst_n) s_q <= S_RESET;
    else          s_q <= s_next;

  // ---- outputs
  logic [11:0] w_pins;
  assign w_pins = rot_table(PHASE);
  assign S  = s_q;
  assign DA = out_ok ? w_out[11:6] : w_pins[11:6];
  assign DB = out_ok ? w_out[5:0]  : w_pins[5:0];

endmodule
