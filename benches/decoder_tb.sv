// Decoder bench: rot_decoder against the quadrant truth table (row decoder).
//
//   bash benches/decoder.sh          (from the project's root; prints failures = N, checks = N)
//
// The truth table here is written out by hand from the output equations, apart from the generator and
// the RTL, so that a slip shared by those two cannot pass:
//   k = (p + 16) mod 128, sc = (32 <= k < 96), ss = (k >= 64), c = cos(k * 2.8125 deg), s = sin(...),
//   symbol (I, Q):  (+1,+1): I' = c, Q' = s   (-1,-1): I' = -c, Q' = -s
//                   (+1,-1): I' = s, Q' = -c  (-1,+1): I' = -s, Q' = c
//   DAC A carries |c|, DAC B |s|; a positive I' (Q') is current into OIM (OQM), a negative one into OIP (OQP);
//   S0..S3 = A to OIP, OIM, OQP, OQM, S4..S7 = B to OIP, OIM, OQP, OQM.
// Weights: |DA - 63|c|| <= 1 and |DB - 63|s|| <= 1 ($cos, $sin here), DA = 0 at k = 32, 96, DB = 0 at
// k = 0, 64; and DA, DB equal rtl/rot_table.csv (the measure code's copy of the table).
//
// Parts: (1) reset with no clock: DA, DB follow PHASE, S legal, data ignored; (2) clock running in reset;
// (3) release and latency: S from the first edge; the weights follow the PHASE pins until the second edge,
// then are registered (one cycle after PHASE); (4) every code with every
// symbol, S checked just before and just after its edge (one cycle of latency); (5) a PRBS run with PHASE
// changes; (6) reset asserted mid-run; (7) the static benches' stimulus (benches/stimulus/states.inc,
// swept by ngspice into +states=FILE) against the RTL's registered outputs and the truth table.
`timescale 1ns / 1ps

module decoder_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP = 2.8125;
  localparam int  T = 1000;                         // clock period, ps (1 GHz)

  logic       CLK = 1'b0, RST_N = 1'b1, I_DATA = 1'b0, Q_DATA = 1'b0;   // RST_N falls at 1 ps
  logic [6:0] PHASE = 7'd0;
  logic [5:0] DA, DB;
  logic [7:0] S;

  rot_decoder dut (.CLK, .RST_N, .PHASE, .I_DATA, .Q_DATA, .DA, .DB, .S);

  int failures = 0, checks = 0, shown = 0;
  int csv_wa[128], csv_wb[128], csv_sc[128], csv_ss[128];
  logic [5:0] got_da[512], got_db[512];             // registered outputs by state = 4p + 2i + q
  logic [7:0] got_s[512];
  bit         got[512];

  // ---------------------------------------------------------------- truth table

  function automatic int kidx(input int p);
    return (p + 16) % 128;
  endfunction

  function automatic bit sc_of(input int p);
    int k = kidx(p);
    return (k >= 32 && k < 96);
  endfunction

  function automatic bit ss_of(input int p);
    return kidx(p) >= 64;
  endfunction

  // expected S for code p and data bits i, q (1 -> +1)
  function automatic logic [7:0] s_truth(input int p, input bit i, input bit q);
    int sgn_c, sgn_s, a_sign, b_sign, a_idx, b_idx;
    bit a_to_i;
    logic [7:0] s;
    sgn_c = sc_of(p) ? -1 : 1;
    sgn_s = ss_of(p) ? -1 : 1;
    case ({i, q})
      2'b11: begin a_to_i = 1; a_sign =  sgn_c; b_sign =  sgn_s; end  // I' =  c, Q' =  s
      2'b00: begin a_to_i = 1; a_sign = -sgn_c; b_sign = -sgn_s; end  // I' = -c, Q' = -s
      2'b10: begin a_to_i = 0; a_sign = -sgn_c; b_sign =  sgn_s; end  // I' =  s, Q' = -c
      default: begin a_to_i = 0; a_sign = sgn_c; b_sign = -sgn_s; end // I' = -s, Q' =  c
    endcase
    // node index 0..3 = OIP, OIM, OQP, OQM; positive goes into the M node
    a_idx = (a_to_i ? 0 : 2) + (a_sign > 0 ? 1 : 0);
    b_idx = (a_to_i ? 2 : 0) + (b_sign > 0 ? 1 : 0);
    s = 8'b0;
    s[a_idx] = 1'b1;
    s[4 + b_idx] = 1'b1;
    return s;
  endfunction

  // ---------------------------------------------------------------- checks

  task automatic fail(input string what);
    failures++;
    if (shown < 40) begin
      $display("FAIL t=%0t ps: %s", $time, what);
      shown++;
    end
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  function automatic bit legal(input logic [7:0] s);
    int na = 0, nb = 0, ia = -1, ib = -1;
    if ($isunknown(s)) return 0;
    for (int n = 0; n < 4; n++) begin
      if (s[n])     begin na++; ia = n; end
      if (s[4 + n]) begin nb++; ib = n; end
    end
    return na == 1 && nb == 1 && ia != ib;
  endfunction

  // weights against 63|cos|, 63|sin|, the exact zeros and the csv
  task automatic check_weights(input int p, input logic [5:0] da, input logic [5:0] db, input string where);
    int  k = kidx(p);
    real ca = 63.0 * $cos(k * STEP * PI / 180.0);
    real sb = 63.0 * $sin(k * STEP * PI / 180.0);
    if (ca < 0) ca = -ca;
    if (sb < 0) sb = -sb;
    check(!$isunknown(da) && (da - ca) <= 1.0 + 1e-9 && (ca - da) <= 1.0 + 1e-9,
          $sformatf("%s: p=%0d DA=%0d, 63|cos|=%.3f", where, p, da, ca));
    check(!$isunknown(db) && (db - sb) <= 1.0 + 1e-9 && (sb - db) <= 1.0 + 1e-9,
          $sformatf("%s: p=%0d DB=%0d, 63|sin|=%.3f", where, p, db, sb));
    if (k == 32 || k == 96) check(da == 0, $sformatf("%s: p=%0d DA=%0d, must be 0", where, p, da));
    if (k == 0 || k == 64)  check(db == 0, $sformatf("%s: p=%0d DB=%0d, must be 0", where, p, db));
    check(da == csv_wa[p] && db == csv_wb[p],
          $sformatf("%s: p=%0d DA,DB=%0d,%0d, csv %0d,%0d", where, p, da, db, csv_wa[p], csv_wb[p]));
  endtask

  // S against the truth table, and the route and sign bits that S implies
  task automatic check_s(input int p, input bit i, input bit q, input logic [7:0] s, input string where);
    logic [7:0] e = s_truth(p, i, q);
    int ia = -1, ib = -1, a_sign, b_sign, sym;
    bit a_to_i;
    check(s === e, $sformatf("%s: p=%0d (I,Q)=(%0d,%0d) S=%b, truth %b", where, p, i, q, s, e));
    check(legal(s), $sformatf("%s: p=%0d S=%b not legal", where, p, s));
    if (!legal(s)) return;
    for (int n = 0; n < 4; n++) begin
      if (s[n]) ia = n;
      if (s[4 + n]) ib = n;
    end
    a_to_i = ia < 2;
    a_sign = ia % 2 ? 1 : -1;
    b_sign = ib % 2 ? 1 : -1;
    // undo the symbol: the signs of A and B are (sgn c, sgn s) times these
    case ({i, q})
      2'b11: sym = 0;
      2'b00: begin a_sign = -a_sign; b_sign = -b_sign; end
      2'b10: a_sign = -a_sign;
      default: b_sign = -b_sign;
    endcase
    check(a_to_i == (i == q), $sformatf("%s: p=%0d (I,Q)=(%0d,%0d) route wrong, S=%b", where, p, i, q, s));
    check((a_sign < 0) == sc_of(p) && (b_sign < 0) == ss_of(p),
          $sformatf("%s: p=%0d (I,Q)=(%0d,%0d) S=%b implies sc,ss=%0d,%0d, truth %0d,%0d", where, p, i, q, s,
                    a_sign < 0, b_sign < 0, sc_of(p), ss_of(p)));
  endtask

  // ---------------------------------------------------------------- files

  task automatic read_csv(input string path);
    int fd, n = 0, p, k, wa, wb, sc, ss, r;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "decoder_tb: cannot open the table %s", path);
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0 || line.len() == 0 || line[0] == "#" || line[0] == "p" || line[0] == "\n") continue;
      if ($sscanf(line, "%d,%d,%d,%d,%d,%d", p, k, wa, wb, sc, ss) != 6 || p < 0 || p > 127)
        $fatal(1, "decoder_tb: %s: row not understood: %s", path, line);
      csv_wa[p] = wa; csv_wb[p] = wb; csv_sc[p] = sc; csv_ss[p] = ss;
      check(k == kidx(p) && sc == sc_of(p) && ss == ss_of(p),
            $sformatf("csv: p=%0d k,sc,ss=%0d,%0d,%0d, truth %0d,%0d,%0d", p, k, sc, ss, kidx(p), sc_of(p), ss_of(p)));
      n++;
    end
    $fclose(fd);
    if (n != 128) $fatal(1, "decoder_tb: %s has %0d rows, 128 expected", path, n);
  endtask

  // ngspice wrdata of the stimulus sweep: state tag_code tag_i tag_q da0..5 db0..5 s0..7, one row a state
  task automatic check_stimulus(input string path, input real vddd);
    int fd, r, rows = 0, st;
    real v[24];
    bit seen[512];
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "decoder_tb: cannot open the stimulus sweep %s", path);
    r = $fgets(line, fd);                           // vector names
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0 || line.len() < 2) continue;
      r = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                  v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10], v[11],
                  v[12], v[13], v[14], v[15], v[16], v[17], v[18], v[19], v[20], v[21], v[22], v[23]);
      if (r != 24) $fatal(1, "decoder_tb: %s: row %0d has %0d fields, 24 expected", path, rows, r);
      rows++;
      st = $rtoi(v[0] + 0.5);
      if (st < 0 || st > 511 || v[0] - st > 1e-6 || st - v[0] > 1e-6 || seen[st]) begin
        fail($sformatf("stimulus: state %f not a new integer 0..511", v[0]));
        continue;
      end
      seen[st] = 1;
      begin
        int p = st / 4;
        bit i = st[1], q = st[0];
        logic [5:0] da, db;
        logic [7:0] s;
        bit exact = 1;
        checks++;
        if (v[1] != p || v[2] != (i ? 1.0 : -1.0) || v[3] != (q ? 1.0 : -1.0))
          fail($sformatf("stimulus: state %0d tags %f %f %f", st, v[1], v[2], v[3]));
        for (int b = 0; b < 20; b++) begin
          real x = v[4 + b];
          bit one = x > vddd / 2;
          if ((one ? x - vddd : x) > 1e-9 || (one ? x - vddd : x) < -1e-9) exact = 0;
          if (b < 6) da[b] = one; else if (b < 12) db[b - 6] = one; else s[b - 12] = one;
        end
        check(exact, $sformatf("stimulus: state %0d has a level that is not 0 or vddd", st));
        check(got[st], $sformatf("stimulus: state %0d was not run on the RTL", st));
        check(da === got_da[st] && db === got_db[st] && s === got_s[st],
              $sformatf("stimulus: state %0d DA,DB,S = %0d,%0d,%b, RTL %0d,%0d,%b",
                        st, da, db, s, got_da[st], got_db[st], got_s[st]));
        check_s(p, i, q, s, "stimulus");
        check_weights(p, da, db, "stimulus");
      end
    end
    $fclose(fd);
    if (rows != 512) $fatal(1, "decoder_tb: %s has %0d states, 512 expected", path, rows);
  endtask

  // ---------------------------------------------------------------- clock helpers

  task automatic tick();                            // one full period: rising edge at +T/2
    #(T / 2) CLK = 1'b1;
    #(T / 2) CLK = 1'b0;
  endtask

  // ---------------------------------------------------------------- run

  logic [7:0] s_prev, s_exp;
  logic [5:0] da_prev, db_prev;
  int p_prev, pp;
  bit ii, qq;
  logic [14:0] prbs = 15'h5a5b;                     // PRBS15, fixed seed
  string csv_path, states_path;
  real vddd;

  initial begin
    if (!$value$plusargs("csv=%s", csv_path)) csv_path = "rtl/rot_table.csv";
    read_csv(csv_path);

    // (1) reset, no clock edge ever: weights follow the pins, S legal and fixed, data ignored
    #1 RST_N = 1'b0;                                // an event: a simulator's async reset needs its edge
    #1;
    for (int p = 0; p < 128; p++) begin
      PHASE = p[6:0];
      I_DATA = p[0]; Q_DATA = p[1];
      #10;
      check_weights(p, DA, DB, "reset, no clock");
      check(legal(S), $sformatf("reset, no clock: p=%0d S=%b not legal", p, S));
      check(p == 0 || S === s_prev, $sformatf("reset, no clock: S moved to %b", S));
      s_prev = S;
    end

    // (2) clock running in reset: still the pins' weights, S fixed
    for (int n = 0; n < 8; n++) begin
      PHASE = 7'(n * 37); I_DATA = n[0]; Q_DATA = n[1];
      tick();
      check_weights(n * 37 % 128, DA, DB, "reset, clocked");
      check(S === s_prev, $sformatf("reset, clocked: S moved to %b", S));
    end

    // (3) release between edges; S from the first edge, DA, DB steady through the change of source
    PHASE = 7'd48; I_DATA = 1'b1; Q_DATA = 1'b0;
    #(T / 4) RST_N = 1'b1;
    #1;
    check_weights(48, DA, DB, "after release, before an edge");
    check(S === s_prev, "after release, before an edge: S moved");
    #(T / 4 - 1) CLK = 1'b1;                        // edge 1
    #20;
    check_s(48, 1, 0, S, "edge 1 after release");
    check_weights(48, DA, DB, "edge 1 after release");
    #(T / 2 - 20) CLK = 1'b0;
    PHASE = 7'd80; I_DATA = 1'b0; Q_DATA = 1'b1;
    #(T / 2 - 1);
    check_weights(80, DA, DB, "PHASE changed, before edge 2 (weights follow the pins until edge 2)");
    check_s(48, 1, 0, S, "data changed, before edge 2");
    #1 CLK = 1'b1;                                  // edge 2: the new PHASE and data take effect
    #20;
    check_weights(80, DA, DB, "edge 2 after release");
    check_s(80, 0, 1, S, "edge 2 after release");
    #(T / 2 - 20) CLK = 1'b0;
    PHASE = 7'd112;
    #(T / 2 - 1);
    check_weights(80, DA, DB, "PHASE changed, registered, before edge");
    #1 CLK = 1'b1;
    #20;
    check_weights(112, DA, DB, "registered PHASE after edge");
    #(T / 2 - 20) CLK = 1'b0;

    // (4) every code with every symbol; data and PHASE launched at the falling edge
    s_prev = S; da_prev = DA; db_prev = DB;
    for (int p = 0; p < 128; p++) begin
      for (int m = 0; m < 4; m++) begin
        ii = m[1]; qq = m[0];
        PHASE = p[6:0]; I_DATA = ii; Q_DATA = qq;
        #(T / 2 - 1);
        check(S === s_prev && DA === da_prev && DB === db_prev,
              $sformatf("sweep p=%0d m=%0d: outputs moved before the edge (latency)", p, m));
        #1 CLK = 1'b1;
        #20;
        check_s(p, ii, qq, S, "sweep");
        check_weights(p, DA, DB, "sweep");
        got_s[4 * p + 2 * ii + qq] = S;
        got_da[4 * p + 2 * ii + qq] = DA;
        got_db[4 * p + 2 * ii + qq] = DB;
        got[4 * p + 2 * ii + qq] = 1;
        s_prev = S; da_prev = DA; db_prev = DB;
        #(T / 2 - 20) CLK = 1'b0;
      end
    end
    // the four codes where a weight is exactly zero were covered with every symbol
    for (int n = 0; n < 4; n++)
      for (int m = 0; m < 4; m++)
        check(got[4 * (16 + 32 * n) + m], $sformatf("code %0d symbol %0d not covered", 16 + 32 * n, m));

    // (5) PRBS data with a PHASE change every 5 symbols; one cycle of latency on everything
    pp = 5;
    for (int n = 0; n < 2000; n++) begin
      prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
      ii = prbs[0]; qq = prbs[7];
      if (n % 5 == 0) pp = (pp * 29 + 11) % 128;
      PHASE = pp[6:0]; I_DATA = ii; Q_DATA = qq;
      #(T / 2) CLK = 1'b1;
      #20;
      check_s(pp, ii, qq, S, "prbs");
      check_weights(pp, DA, DB, "prbs");
      #(T / 2 - 20) CLK = 1'b0;
    end

    // (6) reset asserted mid-period: S to the reset state at once, weights from the pins at once
    PHASE = 7'd100;
    #(T / 4) RST_N = 1'b0;
    #1;
    check(S === 8'b1000_0010, $sformatf("reset mid-run: S=%b, reset state 10000010", S));
    check_weights(100, DA, DB, "reset mid-run");
    PHASE = 7'd3;
    #1;
    check_weights(3, DA, DB, "reset mid-run, PHASE moved");
    #(T / 4 - 2);
    tick();
    check(legal(S) && S === 8'b1000_0010, "reset mid-run, clocked: S left the reset state");
    RST_N = 1'b1;
    tick();
    check_s(3, I_DATA, Q_DATA, S, "second release");

    // (7) the static benches' stimulus, as swept by ngspice
    if (!$value$plusargs("states=%s", states_path)) $fatal(1, "decoder_tb: give +states=FILE");
    if (!$value$plusargs("vddd=%f", vddd)) vddd = 1.2;
    check_stimulus(states_path, vddd);

    $display("DECODER_TB failures=%0d checks=%0d", failures, checks);
    $finish;
  end

  initial begin
    #(50_000_000);
    $fatal(1, "decoder_tb: time limit reached");
  end

endmodule
