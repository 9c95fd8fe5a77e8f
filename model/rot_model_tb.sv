//--------------------------------------------------------------------------------------------------
// rot_model_tb.sv: every code and symbol through decoder and model
//--------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module rot_model_tb;

  // ---- plusargs
  string params, out;
  int    seeds, first_seed;

  // ---- decoder into model
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] phase = 7'd0;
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

  // a new code shows after the fifth to the eighth edge
  task automatic set_code(input int code);
    @(negedge clk);
    phase = code[6:0];
    repeat (8) @(posedge clk);
  endtask

  // one symbol: data on the falling edge, the registered outputs after the rising one
  task automatic apply(input int i, input int q);
    @(negedge clk);
    i_data = (i > 0);
    q_data = (q > 0);
    @(posedge clk);
    #0.1;
  endtask

  int fd, seed;
  int symbol_i[4] = '{1, -1, 1, -1};
  int symbol_q[4] = '{1, -1, -1, 1};

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "rot_model_tb: +params=FILE is missing");
    if (!$value$plusargs("out=%s", out))       $fatal(1, "rot_model_tb: +out=FILE is missing");
    if (!$value$plusargs("seeds=%d", seeds))   seeds = 0;
    if (!$value$plusargs("first_seed=%d", first_seed)) first_seed = 1;
    model.load_params(params);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "rot_model_tb: cannot write %s", out);
    $fwrite(fd, "seed,code,i,q,oip,oim,oqp,oqm,bbip,bbim,bbqp,bbqm,vdda\n");

    #2 rst_n = 1'b1;

    // seed 0 is the die without mismatch; seeds first_seed.. are drawn
    for (int n = 0; n <= seeds; n++) begin
      seed = (n == 0) ? 0 : first_seed + n - 1;
      if (n == 0) model.clear_mismatch();
      else        model.draw_mismatch(seed);
      for (int code = 0; code < 128; code++) begin
        set_code(code);
        for (int m = 0; m < 4; m++) begin
          apply(symbol_i[m], symbol_q[m]);
          if (^{da, db, s} === 1'bx) $fatal(1, "rot_model_tb: unknown decoder output at code %0d", code);
          $fwrite(fd, "%0d,%0d,%0d,%0d,%.9e,%.9e,%.9e,%.9e,%.9e,%.9e,%.9e,%.9e,%.9e\n", seed, code,
                  symbol_i[m], symbol_q[m], oip, oim, oqp, oqm, bbip, bbim, bbqp, bbqm, model.vdda);
        end
      end
    end
    $fclose(fd);
    $display("ROT_MODEL_TB done seeds=%0d states=%0d", seeds, (seeds + 1) * 512);
    $finish;
  end

endmodule
