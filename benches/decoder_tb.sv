//--------------------------------------------------------------------------------------------------
// decoder_tb.sv: rot_decoder against the quadrant truth table
//--------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module decoder_tb;

  localparam real PI   = 3.14159265358979323846;
  localparam real STEP = 2.8125;
  localparam int  T    = 1000;                      // clock period, ps (1 GHz)
  localparam logic [7:0] S_RESET = 8'b1000_0010;    // S1 + S7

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

  // ---- truth table ----
  // Written out by hand from the output equations, apart from the generator and the RTL, so that a
  // slip shared by those two cannot pass:
  // c = cos(k * 2.8125 deg) and s = sin(k * 2.8125 deg); DAC A carries |c| and DAC B |s|. A positive
  // I' (Q') is current into OIM (OQM); S0..S3 take A to OIP, OIM, OQP, OQM and S4..S7 take B likewise.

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

  // ---- checks ----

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

  // weights within one LSB of 63|cos|, 63|sin|, the exact zeros, and equal to rtl/rot_table.csv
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

  // ---- files ----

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

  // ---- clock ----

  task automatic tick();                            // one full period: rising edge at +T/2
    #(T / 2) CLK = 1'b1;
    #(T / 2) CLK = 1'b0;
  endtask

  // ---- take edges ----
  // Counting edges from the release, the code at the pins is taken at edges 1, 5, 9, ... and a code
  // taken at edge A shows after edge A + 4, its weights and its sign bits together; until edge 5 S
  // holds the reset state and the weights follow the pins. The data sampled at an edge shows after
  // that edge.
  int edges, taken, shown_code;

  function automatic void count_edge(input int p);
    edges++;
    if (edges % 4 == 1) begin
      if (edges > 1) shown_code = taken;
      taken = p;
    end
  endfunction

  // ---- one period ----
  // Inputs change at the falling edge. Just before the rising edge, with the next inputs at the pins,
  // registered outputs must still be those after the edge before; after it, the code the take edges
  // call for, so that during a code change the old code's complete state stays until the new one shows.
  logic [7:0] s_prev;
  logic [5:0] da_prev, db_prev;

  task automatic period(input int p, input bit i, input bit q, input string where);
    PHASE = p[6:0]; I_DATA = i; Q_DATA = q;
    #(T / 2 - 1);
    if (edges < 5) begin
      check_weights(p, DA, DB, $sformatf("%s, before edge %0d (weights follow the pins)", where, edges + 1));
      check(S === S_RESET, $sformatf("%s, before edge %0d: S=%b, reset state", where, edges + 1, S));
    end else begin
      check(S === s_prev && DA === da_prev && DB === db_prev,
            $sformatf("%s: p=%0d (I,Q)=(%0d,%0d): outputs moved before edge %0d", where, p, i, q, edges + 1));
    end
    #1 CLK = 1'b1;
    count_edge(p);
    #20;
    if (edges < 5) begin
      check_weights(p, DA, DB, $sformatf("%s, edge %0d (weights follow the pins)", where, edges));
      check(S === S_RESET, $sformatf("%s, edge %0d: S=%b, reset state", where, edges, S));
    end else begin
      check_s(shown_code, i, q, S, $sformatf("%s, edge %0d", where, edges));
      check_weights(shown_code, DA, DB, $sformatf("%s, edge %0d", where, edges));
    end
    s_prev = S; da_prev = DA; db_prev = DB;
    #(T / 2 - 20) CLK = 1'b0;
  endtask

  // ---- release ----
  // From a release between edges: nine periods with a new code and new data each. The codes of edges
  // 1 and 5 show after edges 5 and 9; no other code may. The data at edge 4 are not (1, 1), for which
  // the switches of the reset sign bits equal the reset state.
  int rel_code[9] = '{48, 80, 112, 20, 60, 7, 99, 33, 101};
  bit rel_i[9]    = '{1, 0, 0, 0, 1, 0, 1, 1, 0};
  bit rel_q[9]    = '{0, 1, 0, 1, 1, 0, 0, 1, 1};

  task automatic release_run(input string where);
    for (int n = 0; n < 9; n++) begin
      period(rel_code[n], rel_i[n], rel_q[n], where);
      if (n == 3) begin
        check(S === S_RESET, $sformatf("%s, edge 4: S=%b, reset state", where, S));
        check_weights(20, DA, DB, $sformatf("%s, edge 4 (weights follow the pins)", where));
      end
      if (n >= 4 && n <= 7) begin
        check_s(48, rel_i[n], rel_q[n], S, $sformatf("%s, edge %0d, code of edge 1", where, n + 1));
        check_weights(48, DA, DB, $sformatf("%s, edge %0d, code of edge 1", where, n + 1));
      end
      if (n == 8) begin
        check_s(60, rel_i[n], rel_q[n], S, $sformatf("%s, edge 9, code of edge 5", where));
        check_weights(60, DA, DB, $sformatf("%s, edge 9, code of edge 5", where));
      end
    end
  endtask

  // ---- run ----

  int pp, mm, st, covered;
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
      check(S === S_RESET, $sformatf("reset, no clock: S=%b, reset state", S));
    end

    // (2) clock running in reset: still the pins' weights, S fixed
    for (int n = 0; n < 8; n++) begin
      PHASE = 7'(n * 37); I_DATA = n[0]; Q_DATA = n[1];
      tick();
      check_weights(n * 37 % 128, DA, DB, "reset, clocked");
      check(S === S_RESET, $sformatf("reset, clocked: S=%b, reset state", S));
    end

    // (3) release a quarter period into a low phase held a whole period: nothing moves until an edge
    PHASE = 7'd48; I_DATA = 1'b1; Q_DATA = 1'b0;
    #(T / 4) RST_N = 1'b1;
    #1;
    check_weights(48, DA, DB, "after release, before an edge");
    check(S === S_RESET, $sformatf("after release, before an edge: S=%b, reset state", S));
    #(T / 4 - 1);
    edges = 0;
    release_run("release");

    // (4) every code with every symbol: each code held five periods, so that it arrives at each of the
    // four offsets from a take edge; the symbol steps every period, so the four or eight periods a
    // code shows hold every symbol. The last code is held on until it has shown.
    covered = 0;
    for (int p = 0; p < 128; p++)
      for (int j = 0; j < (p < 127 ? 5 : 13); j++) begin
        mm = edges % 4;
        ii = mm[1]; qq = mm[0];
        period(p, ii, qq, "sweep");
        st = 4 * shown_code + 2 * ii + qq;
        if (!got[st]) begin
          got_s[st] = S; got_da[st] = DA; got_db[st] = DB; got[st] = 1;
          covered++;
        end
      end
    check(covered == 512, $sformatf("sweep: %0d of the 512 states shown", covered));

    // (5) PRBS data with a PHASE change every fifth and every seventh symbol, so that some codes last a
    // single period and are never taken
    pp = 5;
    for (int n = 0; n < 2000; n++) begin
      prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
      ii = prbs[0]; qq = prbs[7];
      if (n % 5 == 0 || n % 7 == 0) pp = (pp * 29 + 11) % 128;
      period(pp, ii, qq, "prbs");
    end

    // (6) reset asserted mid-period where the free-running count is not 0: S to the reset state at
    // once, weights from the pins at once; then the release sequence again
    check(edges % 4 != 0, $sformatf("reset mid-run at edge %0d, where the count is 0", edges));
    PHASE = 7'd100;
    #(T / 4) RST_N = 1'b0;
    #1;
    check(S === S_RESET, $sformatf("reset mid-run: S=%b, reset state", S));
    check_weights(100, DA, DB, "reset mid-run");
    PHASE = 7'd3;
    #1;
    check_weights(3, DA, DB, "reset mid-run, PHASE moved");
    #(T / 4 - 2);
    tick();
    check(S === S_RESET, $sformatf("reset mid-run, clocked: S=%b, reset state", S));
    check_weights(3, DA, DB, "reset mid-run, clocked");
    RST_N = 1'b1;
    edges = 0;
    release_run("second release");

    // (7) the static benches' stimulus, as swept by ngspice into +states=FILE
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
