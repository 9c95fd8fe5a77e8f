//--------------------------------------------------------------------------------------------------
// rot_reset_tb.sv: decoder outputs known and legal through reset
//--------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module rot_reset_tb;

  localparam logic [7:0] S_RESET = 8'b1000_0010;     // S1 + S7

`include "rot_table.svh"

  // ---- two decoders on one reset ----
  // One is clocked through reset, the other's clock starts some periods after release. RST_N is low
  // from time 0 by its declaration, so it makes no edge, as a line held low at power-up.
  logic       rst_n  = 1'b0;
  logic       clk    = 1'b0;
  logic       go     = 1'b0;
  logic       clk_idle;
  logic [6:0] phase  = 7'd37;
  logic       i_data = 1'b1;
  logic       q_data = 1'b0;
  logic [5:0] da_run, db_run, da_idle, db_idle;
  logic [7:0] s_run, s_idle;

  assign clk_idle = clk & go;                         // go moves only while clk is low

  rot_decoder run  (.CLK(clk), .RST_N(rst_n), .PHASE(phase), .I_DATA(i_data), .Q_DATA(q_data),
                    .DA(da_run), .DB(db_run), .S(s_run));
  rot_decoder idle (.CLK(clk_idle), .RST_N(rst_n), .PHASE(phase), .I_DATA(i_data), .Q_DATA(q_data),
                    .DA(da_idle), .DB(db_idle), .S(s_idle));

  always #0.5 clk = ~clk;

  // ---- checks ----
  int failures = 0, checks = 0, shown = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (shown < 40) begin
        $display("FAIL t=%.3f ns: %s", $realtime, what);
        shown++;
      end
    end
  endtask

  // Icarus 13 misreads $isunknown of a concatenation, so the outputs pass through one vector
  function automatic bit known(input logic [19:0] outputs);
    return !$isunknown(outputs);
  endfunction

  function automatic bit one_hot_each(input logic [7:0] s);
    return $countones(s[3:0]) == 1 && $countones(s[7:4]) == 1;
  endfunction

  // known outputs, one switch on in each DAC, and the weights that the state calls for
  task automatic check_one(input string name, input logic [5:0] da, input logic [5:0] db, input logic [7:0] s,
                           input logic [11:0] weights, input bit in_reset, input string where);
    check(known({da, db, s}), $sformatf("%s, %s: unknown output DA=%b DB=%b S=%b", name, where, da, db, s));
    check(one_hot_each(s), $sformatf("%s, %s: S=%b not one-hot in each DAC", name, where, s));
    check({da, db} === weights, $sformatf("%s, %s: DA,DB=%0d,%0d, expected %0d,%0d", name, where, da, db,
                                          weights[11:6], weights[5:0]));
    if (in_reset) check(s === S_RESET, $sformatf("%s, %s: S=%b, reset state %b", name, where, s, S_RESET));
  endtask

  task automatic check_both(input logic [11:0] weights, input bit in_reset, input string where);
    check_one("clocked", da_run, db_run, s_run, weights, in_reset, where);
    check_one("idle clock", da_idle, db_idle, s_idle, weights, in_reset, where);
  endtask

  // S for code p and data bits i, q: route A to I when I = Q, A positive = Q xor sc, B positive = I xor ss
  function automatic logic [7:0] switches(input int p, input bit i, input bit q);
    int k = (p + 16) % 128;
    bit a_positive = q ^ (k >= 32 && k < 96);
    bit b_positive = i ^ (k >= 64);
    logic [7:0] s = 8'b0;
    if (i == q) begin
      s[a_positive ? 1 : 0] = 1'b1;
      s[b_positive ? 7 : 6] = 1'b1;
    end else begin
      s[a_positive ? 3 : 2] = 1'b1;
      s[b_positive ? 5 : 4] = 1'b1;
    end
    return s;
  endfunction

  // ---- take edges ----
  // Counting a decoder's edges from the release, the code is taken at its edges 1, 5, 9, ... and shows
  // after the fourth edge from its take edge, weights and sign bits together, with the data sampled at
  // the decoder's last edge. Until its edge 5 S holds the reset state and the weights follow the pins.
  // Index 0 is the clocked decoder, 1 the one with the idle clock.
  int edges[2], taken[2], shown_code[2], count = 0;
  bit data_i, data_q;

  function automatic void count_edge(input int n);
    edges[n]++;
    if (edges[n] % 4 == 1) begin
      if (edges[n] > 1) shown_code[n] = taken[n];
      taken[n] = phase;
    end
  endfunction

  task automatic check_state(input string name, input logic [5:0] da, input logic [5:0] db,
                             input logic [7:0] s, input int n, input bit ahead);
    string at;
    if (ahead) at = $sformatf("before edge %0d after release", edges[n] + 1);
    else       at = $sformatf("after edge %0d after release", edges[n]);
    if (edges[n] < 5) begin
      check_one(name, da, db, s, rot_table(phase), 1'b1, at);
    end else begin
      check_one(name, da, db, s, rot_table(shown_code[n]), 1'b0, at);
      check(s === switches(shown_code[n], data_i, data_q),
            $sformatf("%s, %s: S=%b, code %0d and data (%0d,%0d) call for %b", name, at, s, shown_code[n],
                      data_i, data_q, switches(shown_code[n], data_i, data_q)));
    end
  endtask

  // one period: the rising edge, then the inputs moved at the falling edge. The data at each decoder's
  // edge 4 are not (1, 1), for which the switches of the reset sign bits equal the reset state.
  task automatic period(input bit start_idle);
    @(posedge clk);
    count_edge(0);
    if (go) count_edge(1);
    data_i = i_data;
    data_q = q_data;
    #0.05;
    check_state("clocked", da_run, db_run, s_run, 0, 1'b0);
    check_state("idle clock", da_idle, db_idle, s_idle, 1, 1'b0);
    @(negedge clk);
    if (start_idle) go = 1'b1;
    count++;
    phase  = 7'((count * 53 + 11) % 128);
    i_data = count[0] ^ count[1] ^ count[3];
    q_data = count[0] ^ count[2];
    #0.001;
    check_state("clocked", da_run, db_run, s_run, 0, 1'b1);
    check_state("idle clock", da_idle, db_idle, s_idle, 1, 1'b1);
  endtask

  // ---- run ----
  initial begin
    // in reset from time 0, clock edges on one decoder only: weights from the pins, S in its reset state
    #0.001;
    check_both(rot_table(phase), 1'b1, "time 0");
    for (int p = 0; p < 128; p++) begin
      #0.3;
      phase  = 7'((p * 45 + 37) % 128);
      i_data = p[0];
      q_data = p[1];
      #0.001;
      check_both(rot_table(phase), 1'b1, "in reset");
    end

    // release between edges: nothing moves until an edge
    @(negedge clk);
    #0.25 rst_n = 1'b1;
    #0.001;
    check_both(rot_table(phase), 1'b1, "at release");

    // the clocked decoder through its release, the other's clock still idle; then both clocked
    repeat (5) period(1'b0);
    period(1'b1);
    repeat (17) period(1'b0);

    // reset mid-period, where neither decoder's count is 0: at once back to the pins' weights and the
    // reset state
    check(edges[0] % 4 != 0 && edges[1] % 4 != 0,
          $sformatf("reset mid-run after edges %0d and %0d, where a count is 0", edges[0], edges[1]));
    #0.2 rst_n = 1'b0;
    #0.001;
    check_both(rot_table(phase), 1'b1, "reset again");
    phase = 7'd64;
    #0.001;
    check_both(rot_table(phase), 1'b1, "reset again, PHASE moved");
    repeat (4) @(posedge clk);
    #0.05;
    check_both(rot_table(phase), 1'b1, "reset again, clocked");

    // the release sequence again, on both
    @(negedge clk);
    #0.25 rst_n = 1'b1;
    edges = '{0, 0};
    #0.001;
    check_both(rot_table(phase), 1'b1, "released again");
    repeat (10) period(1'b0);

    $display("ROT_RESET_TB failures=%0d checks=%0d", failures, checks);
    $finish;
  end

  initial begin
    #(1_000);
    $fatal(1, "rot_reset_tb: time limit reached");
  end

endmodule
