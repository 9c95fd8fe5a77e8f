//--------------------------------------------------------------------------------------------------
// rot_logic_tb.sv: decoder and model against the ideal rotation
//--------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module rot_logic_tb;

  localparam real PI       = 3.14159265358979323846;
  localparam real STEP_DEG = 2.8125;
  localparam int  RECORDS  = 4096;
  localparam int  RANDOM   = 1024;                  // cycles of random symbols and codes

  // The table alone is 0.29 deg off at its worst code and the model's unit compression adds under
  // 0.1 deg, while the least slip in the logic, a sign bit one code off a zero weight, turns a 3 LSB
  // weight over and moves the vector by 2 atan(3/63) = 5.4 deg; a wrong route or sign is 90 or 180.
  localparam real PHASE_TOL_DEG = 1.5;
  // The table spreads 0.19 dB pp and the model's compression adds under 0.01 dB; a DAC switched off,
  // or both DACs on one output, moves a state by up to 3 dB.
  localparam real AMP_TOL_DB    = 0.5;

  // ---- decoder into model ----
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic [6:0] phase  = 7'd0;
  logic       i_data = 1'b1;
  logic       q_data = 1'b1;
  logic [5:0] da, db;
  logic [7:0] s;
  real        oip, oim, oqp, oqm, bbip, bbim, bbqp, bbqm;

  rot_decoder decoder (.CLK(clk), .RST_N(rst_n), .PHASE(phase), .I_DATA(i_data), .Q_DATA(q_data),
                       .DA(da), .DB(db), .S(s));
  rot_model   model   (.DA(da), .DB(db), .S(s), .OIP(oip), .OIM(oim), .OQP(oqp), .OQM(oqm),
                       .BBIP(bbip), .BBIM(bbim), .BBQP(bbqp), .BBQM(bbqm));

  always #0.5 clk = ~clk;

  // ---- records ----
  // the state that should be at the output, and what is
  int    records = 0;
  int    rec_code[RECORDS];
  int    rec_i[RECORDS];
  int    rec_q[RECORDS];
  bit    rec_known[RECORDS];
  bit    rec_sweep[RECORDS];
  real   rec_vi[RECORDS];
  real   rec_vq[RECORDS];
  string rec_where[RECORDS];

  // Icarus 13 misreads $isunknown of a concatenation, so the outputs pass through one vector
  function automatic bit known(input logic [19:0] outputs);
    return !$isunknown(outputs);
  endfunction

  task automatic record(input int code, input int i, input int q, input bit sweep, input string where);
    if (records == RECORDS) $fatal(1, "rot_logic_tb: more than %0d records", RECORDS);
    rec_code[records]  = code;
    rec_i[records]     = i;
    rec_q[records]     = q;
    rec_known[records] = known({da, db, s});
    rec_sweep[records] = sweep;
    rec_vi[records]    = bbip - bbim;
    rec_vq[records]    = bbqp - bbqm;
    rec_where[records] = where;
    records++;
  endtask

  // ---- one symbol period ----
  // The inputs change at the falling edge; the period before is sampled just ahead of the rising edge,
  // with the next inputs already at the pins, and the new one just after it. The symbol shows after
  // the edge that samples it. Counting edges from the release, the code is taken at edges 1, 5, 9, ...
  // and shows, weights and sign bits together, after the fourth edge from its take edge; a code at the
  // pins only between take edges never shows.
  int  held_code, held_i, held_q;
  int  edges, taken, shown_code;
  bit  swept[512];

  task automatic symbol(input int code, input int i, input int q, input bit sweep);
    int state;
    @(negedge clk);
    phase  = code[6:0];
    i_data = (i > 0);
    q_data = (q > 0);
    #0.45;
    record(held_code, held_i, held_q, 1'b0, "late in its period");
    @(posedge clk);
    edges++;
    if (edges % 4 == 1) begin
      shown_code = taken;
      taken      = code;
    end
    #0.05;
    state = 4 * shown_code + 2 * (i > 0) + (q > 0);
    record(shown_code, i, q, sweep && !swept[state], "after its edge");
    if (sweep) swept[state] = 1'b1;
    held_code = shown_code;
    held_i    = i;
    held_q    = q;
  endtask

  // ---- checks ----
  int failures = 0, checks = 0, shown = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (shown < 40) begin
        $display("FAIL %s", what);
        shown++;
      end
    end
  endtask

  function automatic real wrap(input real deg);
    while (deg > 180.0)   deg -= 360.0;
    while (deg <= -180.0) deg += 360.0;
    return deg;
  endfunction

  function automatic real phase_error(input int n);
    real ideal, got;
    ideal = $atan2(rec_q[n], rec_i[n]) * 180.0 / PI + rec_code[n] * STEP_DEG;
    got   = $atan2(rec_vq[n], rec_vi[n]) * 180.0 / PI;
    return wrap(got - ideal);
  endfunction

  function automatic real level_db(input int n);
    return 20.0 * $log10($sqrt(rec_vi[n] * rec_vi[n] + rec_vq[n] * rec_vq[n]) + 1e-30);
  endfunction

  // ---- run ----
  int  symbol_i[4] = '{1, -1, 1, -1};
  int  symbol_q[4] = '{1, -1, -1, 1};
  int  seed = 7, word, code, m;
  real sum_sin, sum_cos, sum_db, common, mean_db, error, worst, db_min, db_max;
  int  sweep_count;

  initial begin
    // release, then five edges with code 0 at the pins so that the pipeline drives the DACs: code 0,
    // taken at edges 1 and 5, with the symbol (1, 1)
    #2.25 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    edges      = 5;
    taken      = 0;
    shown_code = 0;
    held_code  = 0;
    held_i     = 1;
    held_q     = 1;

    // every code with every symbol, the symbol stepping every cycle; each code held five cycles, so
    // that it arrives at each offset from a take edge, and shows for four or eight cycles, the first
    // four of which hold every symbol. The last code is held on until it has shown.
    for (int p = 0; p < 128; p++)
      for (int n = 0; n < (p < 127 ? 5 : 13); n++) begin
        m = edges % 4;
        symbol(p, symbol_i[m], symbol_q[m], 1'b1);
      end

    // random symbols and codes, both changing every cycle
    for (int n = 0; n < RANDOM; n++) begin
      word = $random(seed);
      code = word[6:0];
      m    = word[9:8];
      symbol(code, symbol_i[m], symbol_q[m], 1'b0);
    end

    // eight more symbols, so that the last code taken shows and is also sampled late in its period
    repeat (8) symbol(0, 1, 1, 1'b0);

    // common phase and mean level over the sweep
    sum_sin = 0.0;
    sum_cos = 0.0;
    sum_db  = 0.0;
    sweep_count = 0;
    for (int n = 0; n < records; n++)
      if (rec_sweep[n] && rec_known[n]) begin
        error    = phase_error(n) * PI / 180.0;
        sum_sin += $sin(error);
        sum_cos += $cos(error);
        sum_db  += level_db(n);
        sweep_count++;
      end
    check(sweep_count == 512, $sformatf("%0d of the 512 sweep states known", sweep_count));
    common  = $atan2(sum_sin, sum_cos) * 180.0 / PI;
    mean_db = sum_db / (sweep_count > 0 ? sweep_count : 1);

    // The sign conventions put the common phase at zero, so a rotation or mirror of the whole
    // output cannot hide in it.
    check(common < PHASE_TOL_DEG && common > -PHASE_TOL_DEG,
          $sformatf("common phase %.3f deg, limit %.1f", common, PHASE_TOL_DEG));

    // each state against the ideal rotation
    worst  = 0.0;
    db_min = 1e9;
    db_max = -1e9;
    for (int n = 0; n < records; n++) begin
      check(rec_known[n], $sformatf("record %0d (%s): decoder output unknown", n, rec_where[n]));
      if (!rec_known[n]) continue;
      error = wrap(phase_error(n) - common);
      if (error > worst || -error > worst) worst = error > 0.0 ? error : -error;
      if (level_db(n) < db_min) db_min = level_db(n);
      if (level_db(n) > db_max) db_max = level_db(n);
      check(error < PHASE_TOL_DEG && error > -PHASE_TOL_DEG,
            $sformatf("record %0d (%s): p=%0d (I,Q)=(%0d,%0d) phase off by %.2f deg", n, rec_where[n],
                      rec_code[n], rec_i[n], rec_q[n], error));
      check(level_db(n) - mean_db < AMP_TOL_DB && mean_db - level_db(n) < AMP_TOL_DB,
            $sformatf("record %0d (%s): p=%0d (I,Q)=(%0d,%0d) level %.2f dB from the mean", n, rec_where[n],
                      rec_code[n], rec_i[n], rec_q[n], level_db(n) - mean_db));
    end

    $display("ROT_LOGIC_TB records=%0d common_deg=%.4f worst_deg=%.4f level_pp_db=%.4f mean_v=%.5f",
             records, common, worst, db_max - db_min, 10.0 ** (mean_db / 20.0));
    $display("ROT_LOGIC_TB failures=%0d checks=%0d", failures, checks);
    $finish;
  end

  initial begin
    #(10_000);
    $fatal(1, "rot_logic_tb: time limit reached");
  end

endmodule
