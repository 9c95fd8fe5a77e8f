//--------------------------------------------------------------------------------------------------
// rot_model.sv: real-number model of the rotator's analog half
//--------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module rot_model (
  input  logic [5:0] DA,
  input  logic [5:0] DB,
  input  logic [7:0] S,
  output real        OIP,
  output real        OIM,
  output real        OQP,
  output real        OQM,
  output real        BBIP,
  output real        BBIM,
  output real        BBQP,
  output real        BBQM
);

  localparam int UNITS = 63;

  // ---- parameters, typical-corner values until load_params reads a block run's file
  real vdda            = 1.2;       // V
  real vddd            = 1.2;       // V
  real unit_current    = 16.5e-6;   // A, one unit at dac_node_v
  real dac_node_v      = 0.40;      // V, the DAC node where unit_current was taken
  real unit_lambda     = 0.02;      // 1/V, a unit's relative current slope against its V_DS
  real group_error[6]  = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real switch_vt       = 0.45;      // V, V_GS(I) = switch_vt + sqrt(I / switch_beta)
  real switch_beta     = 0.02;      // A/V^2
  real switch_leak     = 0.0;       // A, each off switch, drain to the DAC node
  real load_r          = 219.0;     // ohm
  real sf_ref_v        = 1.0;       // V, follower input where the fit is centred
  real sf_level_v      = 0.45;      // V, follower output at sf_ref_v
  real sf_gain         = 0.85;      // V/V at sf_ref_v
  real sf_curvature    = 0.0;       // 1/V, second-order term of the follower
  real unit_sigma      = 0.0;       // relative, one unit's current
  real sf_sigma        = 0.0;       // V, one follower's level
  real load_sigma      = 0.0;       // relative, one load's resistance
  real switch_sigma    = 0.0;       // V, one on-switch's V_GS

  // ---- mismatch, one draw per unit, follower, load and switch
  int  revision = 0;                // moved by every task, so the outputs follow a new parameter
  real unit_error_a[UNITS];
  real unit_error_b[UNITS];
  real sf_offset[4];
  real load_error[4];
  real switch_offset[8];

  // unit n of a DAC belongs to binary group group_of(n): units 0, 1-2, 3-6, 7-14, 15-30, 31-62
  function automatic int group_of(input int n);
    int g = 0;
    while (n + 1 >= (2 << g)) g++;
    return g;
  endfunction

  // each group's units summed once a draw: sum over the group of (1 + unit error)
  real group_units_a[6];
  real group_units_b[6];

  task automatic sum_groups();
    for (int g = 0; g < 6; g++) begin
      group_units_a[g] = 0.0;
      group_units_b[g] = 0.0;
    end
    for (int n = 0; n < UNITS; n++) begin
      group_units_a[group_of(n)] += 1.0 + unit_error_a[n];
      group_units_b[group_of(n)] += 1.0 + unit_error_b[n];
    end
    revision++;
  endtask

  // ---- one DAC: its units against the node it sees, solved with the on-switch's V_GS
  task automatic dac_current(input logic [5:0] code, input int which, input logic [3:0] on,
                             output real current, output real node_v);
    real sum_units, vgs_offset;
    int  on_switches;
    sum_units = 0.0;
    for (int g = 0; g < 6; g++)
      if (code[g])
        sum_units += unit_current * (1.0 + group_error[g]) * (which == 0 ? group_units_a[g] : group_units_b[g]);

    // switches on together share the mean of their offsets
    on_switches = $countones(on);
    vgs_offset  = 0.0;
    for (int k = 0; k < 4; k++)
      if (on[k]) vgs_offset += switch_offset[4 * which + k] / on_switches;

    node_v  = dac_node_v;
    current = sum_units;
    if (on_switches == 0 || sum_units == 0.0) current = 0.0;
    else
      repeat (6) begin
        node_v  = vddd - switch_vt - vgs_offset - $sqrt(current / on_switches / switch_beta);
        current = sum_units * (1.0 + unit_lambda * (node_v - dac_node_v));
      end
  endtask

  // ---- follower with its tail: level, gain and curvature about sf_ref_v
  function automatic real follower(input real vin, input real offset);
    real dv = vin - sf_ref_v;
    return sf_level_v + sf_gain * dv + sf_curvature * dv * dv + offset;
  endfunction

  // ---- DACs through the switches into the loads
  real node_a, node_b;
  real load_current[4];
  real load_v[4];

  always @(DA, DB, S, revision) begin
    int on_a, on_b;
    real ia, ib;
    on_a = $countones(S[3:0]);
    on_b = $countones(S[7:4]);
    dac_current(DA, 0, S[3:0], ia, node_a);
    dac_current(DB, 1, S[7:4], ib, node_b);
    for (int k = 0; k < 4; k++) begin
      load_current[k] = 0.0;
      if (ia > 0.0) load_current[k] += S[k]     ? ia / on_a - switch_leak * (4 - on_a) / on_a : switch_leak;
      if (ib > 0.0) load_current[k] += S[k + 4] ? ib / on_b - switch_leak * (4 - on_b) / on_b : switch_leak;
      load_v[k] = vdda - load_r * (1.0 + load_error[k]) * load_current[k];
    end
    OIP  = load_v[0];
    OIM  = load_v[1];
    OQP  = load_v[2];
    OQM  = load_v[3];
    BBIP = follower(load_v[0], sf_offset[0]);
    BBIM = follower(load_v[1], sf_offset[1]);
    BBQP = follower(load_v[2], sf_offset[2]);
    BBQM = follower(load_v[3], sf_offset[3]);
  end

  // ---- parameter file: one `name value` a line, `#` starts a comment
  task automatic load_params(input string path);
    int    fd, count, g;
    string line, name;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rot_model: cannot read the parameter file %s", path);
    count = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "rot_model: %s: line not understood: %s", path, line);
      if      (name == "vdda")          vdda = value;
      else if (name == "vddd")          vddd = value;
      else if (name == "unit_current")  unit_current = value;
      else if (name == "dac_node_v")    dac_node_v = value;
      else if (name == "unit_lambda")   unit_lambda = value;
      else if (name == "switch_vt")     switch_vt = value;
      else if (name == "switch_beta")   switch_beta = value;
      else if (name == "switch_leak")   switch_leak = value;
      else if (name == "load_r")        load_r = value;
      else if (name == "sf_ref_v")      sf_ref_v = value;
      else if (name == "sf_level_v")    sf_level_v = value;
      else if (name == "sf_gain")       sf_gain = value;
      else if (name == "sf_curvature")  sf_curvature = value;
      else if (name == "unit_sigma")    unit_sigma = value;
      else if (name == "sf_sigma")      sf_sigma = value;
      else if (name == "load_sigma")    load_sigma = value;
      else if (name == "switch_sigma")  switch_sigma = value;
      else if ($sscanf(name, "group_error_%d", g) == 1 && g >= 0 && g < 6) group_error[g] = value;
      else $fatal(1, "rot_model: %s: unknown parameter %s", path, name);
      count++;
    end
    $fclose(fd);
    revision++;
    if (count < 23) $fatal(1, "rot_model: %s holds %0d parameters, 23 expected", path, count);
  endtask

  // ---- mismatch draws: Box-Muller on a fixed seed, so a seed always gives the same die
  int draw_state;

  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(draw_state)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(draw_state)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  task automatic draw_mismatch(input int seed);
    draw_state = seed;
    for (int n = 0; n < UNITS; n++) unit_error_a[n]  = unit_sigma * gauss();
    for (int n = 0; n < UNITS; n++) unit_error_b[n]  = unit_sigma * gauss();
    for (int k = 0; k < 4; k++)     sf_offset[k]     = sf_sigma * gauss();
    for (int k = 0; k < 4; k++)     load_error[k]    = load_sigma * gauss();
    for (int k = 0; k < 8; k++)     switch_offset[k] = switch_sigma * gauss();
    sum_groups();
  endtask

  task automatic clear_mismatch();
    for (int n = 0; n < UNITS; n++) begin
      unit_error_a[n] = 0.0;
      unit_error_b[n] = 0.0;
    end
    for (int k = 0; k < 4; k++) begin
      sf_offset[k]  = 0.0;
      load_error[k] = 0.0;
    end
    for (int k = 0; k < 8; k++) switch_offset[k] = 0.0;
    sum_groups();
  endtask

  initial clear_mismatch();

endmodule
