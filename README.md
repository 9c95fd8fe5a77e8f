# declination-rotator

A 7-bit current-efficient baseband phase rotator for the transmit element of a four-element
phased-array radio, in IHP SG13G2 with the 1.2 V `sg13_lv` devices. It turns a QPSK symbol (I and Q
data bits) and a 7-bit phase code into weighted I and Q drive for the element's upconversion mixer.
Two 6-bit current DACs, weighted by |cos(θ+45°)| and |sin(θ+45°)|, are steered by eight switches to
the I and Q loads according to the data quadrant and the weights' sign bits, so that the current
efficiency stays between 71 % and 100 % (the conventional four-source rotator swings between 50 % and
71 %). Technique: the low-power, element-scalable 60 GHz 4-element phased-array transceiver in 65 nm
CMOS, Section III.A (phase-rotating quadrature mixer).

State: every block is transistors, and every leaf of the analog half is drawn in Magic and
simulated from its extraction (capacitance only): the core (the two DACs and the eight switches with
their gate circuits), the mirror, the loads and the buffers, each signed off on its own. The analog
half is drawn as one macro, `rot_analog`, whose joining wires every rotator bench now sees in place of
estimates, and the rotator is assembled from the macro and the decoder's routed block; every drawn
block has its LEF. A real-number model of the analog half takes its parameters from block runs at each corner and is held to the transistors, and its yield sweep
counts every mismatch of the static bench; the decoder goes through the kit's OpenROAD flow. Both
feedback loops of the bias (the mirror and the tail boost) are shown stable, and phase updates are
measured at their worst single step. The datasheet gives every row at every corner. What is not met is
listed in `signoff/pending`, which CI prints.

## 1. Block diagram

```
                    ┌──────────────────────────── rot_analog ─────────────────────────────┐
                    │  VDDA ── rot_load (4 x rppd 211 Ω)                                    │
                    │           │OIP  │OIM  │OQP  │OQM ──► 4 x rot_buffer (NMOS SF) ────────┼──► BBIP BBIM BBQP BBQM
                    │   ┌───────┴─────┴─────┴─────┴──────┐                                  │    ──► mixer BB pair
  rot_decoder       │   │ rot_switch: 8 switches 44/0.13 │ ◄── S[7:0]                       │        (bench fixture,
  PHASE[6:0] ──►    │   │ + make-before-break drivers    │                                  │         own VDDM)
  I_DATA, Q_DATA ─► │   └───────┬─────────────────┬──────┘                                  │
  CLK, RST_N ──►    │         NA│               NB│        rot_core = 2 x rot_dac            │
     │ DA DB S ────►│    rot_dac A (63 x 16 µA)  rot_dac B (63 x 16 µA) ◄── DA[5:0], DB[5:0] │
                    │          └────── VBN ──────┘               + rot_switch               │
                    │    rot_mirror ◄── IREF 50 µA (PMOS mirror) VBSF ──► buffer tails        │
                    └───────────────────────────────────────────────────────────────────────┘
```

The table gives each block, the view it is made from and what it is.

| block | view | what it is |
|---|---|---|
| `rot_mirror` | `xschem/rot_mirror.sch`, `layout/rot_mirror.tcl` (drawn) | IREF into an NMOS input diode (0.43 to 0.52 V over the corners and crossings, R4 and X1), returned by a PMOS mirror into the sense node; replica of the on switch over the reference (3.125 units); VBN driven by a body-tied W/L 200/5 follower; VBSF for the buffer tails, raised by a replica of the idle follower and mixer device where the idle side would starve |
| `rot_dac` (x2) | `xschem/rot_dac.sch` | 63 units W 3 µm L 2 µm, each its own instance, in binary groups switched at the gate (VBN or VSS); one dummy |
| `rot_switch` | `xschem/rot_switch.sch` | 8 NMOS switches (the units' cascodes) with skewed two-inverter drivers, rise before fall |
| `rot_load` | `xschem/rot_load.sch`, `layout/rot_load.tcl` (drawn) | 4 rppd, 11.6 µm x 9.15 µm, 211 Ω, in one row D IP QP QM IM D |
| `rot_buffer` (x4) | `xschem/rot_buffer.sch`, `layout/rot_buffer.tcl` (drawn) | NMOS source follower W 25 µm L 0.35 µm, body on source in the kit's isolated well, drawn tight; tail of ten W/L 4/1 fingers sized for 300 µA |
| `rot_core` | `layout/rot_core.tcl` (drawn), `spice/rot_core.sp` (its schematic) | the two DACs (128 sites in a common-centroid interleave with a dummy ring) and the switch row with its drivers on the array's centre line |
| `rot_analog` | `spice/rot_analog.sp`, `layout/rot_analog.tcl` (drawn) | the macro: the leaves placed as subcells, the core on the centre line with the load row above its switch outputs, the followers as two mirrored pairs beside the load row (I left, Q right), the mirror at the array's VBN end; the joining wires drawn by coordinates in channels, VSS, VDDA and VDDD rings on TopMetal1 with straps into each leaf's rails; its joining nets' capacitance, extracted, included by `rot_analog.sp` |
| `rotator` | `spice/rotator.sp`, `layout/rotator.tcl` (drawn) | the assembly: the macro above the decoder's routed block, the twenty control wires and the VDDD and VSS straps between them |
| bench fixtures | `spice/` | `spice/mixer_bb.sp` (the mixer's baseband pair, kit resistors) and `spice/iref_source.sp` (the reference's PMOS mirror) |
| `rot_decoder` | `rtl/rot_decoder.sv` | weights from the table that `rtl/gen_table.py` generates; one-hot routes registered at CLK (one cycle of data latency); a new code taken once in four edges and shown four edges later; in reset the weights follow the PHASE pins |

## 2. Results

Every leaf of the analog half is simulated from its extraction (capacitance only): the core from the
sign-off's own, the loads likewise, and the mirror and the buffers from `layout/extract.tcl`'s, which
adds their drawn isolated wells; the nets between the blocks carry the capacitance of the macro's
drawn joining wires, which `layout/wires.tcl` extracts and `rot_analog.sp` includes. The decoder is simulated from its synthesised cells (power bench) or its RTL in
co-simulation (tx bench). The datasheet gives every figure with its margin, each block's layout, the
model's parameters, the yield, the headroom and the decoder's flow. Runs:

- **R18**: `bash .ci/run` on a clean clone of commit 1b563b8, the macro's and the assembly's last
  commit before the documents quoted it, with an empty HOME, CI=true, the stock ngspice build that CI
  runs and the shared documents beside it (2026-12-21), on 8 cores running nothing else: `make all
  layout` (every leaf and the macro drawn, the isolated-well netlists matched by netgen, every LEF,
  the joining wires' capacitance), then each configuration: `analog`, `buffer` and `mirror`
  `SIGNOFF OPEN` (their LVS items, for the isolbox, the only open ones), `core` and `load`
  `SIGNOFF PASS`, `rotator` `SIGNOFF PASS` (every row met at every corner, the three planted faults
  caught); `make assembly` from the rotator's routed decoder and `assembly` `SIGNOFF OPEN` (its LVS,
  extraction and joins row, tool items); `make test` (282 passed); exit 0 after 3,623 s.
- **R17**: the same on commit c46c593, stopped after the block configurations, where the core's
  planted layout fault had ended in a build error (design failures, note 71).
- **R14**: `bash .ci/run` on a clean clone of commit 9ff2b8f, the drawn leaves' last commit before the
  documents quoted it, with an empty HOME and the shared documents beside it (2026-12-21), on 8 cores
  running nothing else: `make all layout` (every block drawn; the mirror's and buffers' netlists
  matched to their schematics by netgen), `make test` (258 passed), then each configuration:
  `buffer` and `mirror` `SIGNOFF OPEN` (their LVS items, for the isolbox, the only open ones),
  `core` and `load` `SIGNOFF PASS`, `rotator` `SIGNOFF PASS` (every row met at every corner, the
  project's two rows too, and the three planted faults caught); exit 0 after 3,378 s.
- **R13**: the same on commit f7dc538, with the core simulated from the project's own extraction
  without its rail dummies: every row met, but the planted DAC fault ended its runs with an error
  (design failures, note 59); exit 1 after 2,763 s.
- **R12**: the same on commit 457ed90, before the rotator's benches solved with KLU: the same
  verdicts, exit 0 after 3,622 s.
- **R11**: the same on commit 1ee2a4d, before the extracted mirror's and buffers' fingers were joined
  and the transient benches stopped listing the schematic DACs: the same verdicts, exit 0 after
  4,292 s.
- **R4**, **X1**: R4 the CI run of the corners and the drawn core, X1 its first crossing run, for the drawn core's extracted
  capacitances and the input diode's level, which have not changed since.
- **W1**: one ngspice run of the kit's isolbox model alone at 85 °C (typical diodes), the followers'
  drawn well against the first cut's estimate, OUT at 0.39, 0.6 and 0.75 V.

The table gives the specification's rows at the four locked corners (phase and offset over 20 mismatch
samples a corner, the worst sample or the mean ± 3σ of the signed worst), every leaf extracted and the
joining nets drawn. Every figure comes from R18. The row `update_settling` is the project's own, held
in `signoff/rotator.toml` until it is locked.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| `phase_rms` | ≤ 1.5° | 0.220° | 0.281° | 0.234° | 0.197° | every leaf extracted, mismatch |
| `phase_rms_tt` | ≤ 1.5° | 0.175° |  |  |  | every leaf extracted |
| `amplitude_pp` | ≤ 0.8 dB | 0.214 dB | 0.223 dB | 0.219 dB | 0.207 dB | every leaf extracted |
| `efficiency` | ≥ 0.68 | 0.7071 | 0.7071 | 0.7071 | 0.7071 | every leaf extracted |
| `bandwidth` | ≥ 1.5 GHz |  | 2.44 GHz | 2.06 GHz |  | every leaf extracted |
| `evm` (codes 0, 16, ..., 112; the first 8 symbols after release discarded, 32 sampled) | ≤ 6 % | 0.304 % | 0.190 % | 0.238 % | 0.385 % | every leaf extracted, decoder RTL co-simulated |
| `offset` | ±12 mV | −6.90/+9.04 mV | −7.49/+9.28 mV | −6.81/+8.93 mV | −6.76/+8.90 mV | every leaf extracted, mismatch |
| `power` | ≤ 9 mW | 5.56 mW |  |  |  | every leaf extracted, decoder cells |
| `mirror_stability` | ≥ 45° | 70.0° | 89.6° | 76.9° | 71.0° | every leaf extracted |
| `model_agreement` | ≤ 0.5° | 0.028° | 0.033° | 0.046° | 0.080° | model against every leaf extracted |
| `decoder` | 0 | 0 of 39,665 |  |  |  | RTL |
| `flow_setup` | ≥ 0 ns | 0.051 ns |  |  |  | routed decoder, slow and fast libraries |
| `flow_hold` | ≥ 0 ns | 0.016 ns |  |  |  | routed decoder, slow and fast libraries |
| `flow_drc` | 0 | 0 |  |  |  | routed decoder's GDS |
| `tail_loop_stability` | ≥ 45° | 103.1° | 96.3° | 98.7° | 108.4° | every leaf extracted |
| `update_settling` | ≤ 100 ns | 77.6 ns | 74.4 ns | 76.7 ns | 85.6 ns | every leaf extracted, decoder RTL |
| stretch `phase_rms_stretch` | ≤ 0.8° | 0.220° | 0.281° | 0.234° | 0.197° | met |
| stretch `bandwidth_stretch` | ≥ 3 GHz |  | 2.44 GHz | 2.06 GHz |  | missed |

With the drawn joining wires in place of the estimates (R18 against R14), the bandwidth rose from 2.40
to 2.44 GHz at ss_cold and from 2.01 to 2.06 GHz at ss_hot (each follower's output carries 2.9 fF of
drawn wire where 20 fF was estimated), the power from 5.54 to 5.56 mW, and ff_hot's offset moved by
0.01 mV; the other rows read R14's figures to the quoted digits (amplitude at tt, 0.2138 dB in R18,
is now rounded to 0.214 dB where it was cut to 0.213). The flow's slack moved with the
decoder's pins placed to face the macro (setup 0.021 → 0.051 ns, hold 0.100 → 0.016 ns).

Each drawn block's own configuration (R18) holds it to one row on the block alone; the macro and the
assembly have theirs:

| block | DRC | LVS | LEF | row | tt | ss_cold | ss_hot | ff_hot | verdict |
|---|---|---|---|---|---|---|---|---|---|
| `rot_core` (`signoff/core.toml`) | clean | match, 216 devices, 29 ports | passes | `fs_mismatch` ≤ 1 %, 20 samples at tt | 0.495 % | | | | `SIGNOFF PASS`, the planted layout fault caught |
| `rot_mirror` (`signoff/mirror.toml`) | clean | open (tool); netgen: match | passes | `fs_drop` ≤ 0.25 V | 0.223 V | 0.221 V | 0.230 V | 0.219 V | `SIGNOFF OPEN` |
| `rot_load` (`signoff/load.toml`) | clean | match, 4 devices, 6 ports | passes | `load_iq_match` ≤ 0.49 %, worst of 20 | 0.343 % | 0.344 % | 0.345 % | 0.343 % | `SIGNOFF PASS` |
| `rot_buffer` (`signoff/buffer.toml`) | clean | open (tool); netgen: match | passes | `sf_gain_droop` within ±1 % | −0.400 % | 0.000 % | −0.110 % | −0.911 % | `SIGNOFF OPEN` |
| `rot_analog`, the macro (`signoff/analog.toml`), 347.1 × 216.8 µm | clean | open (tool); netgen: match, six isolboxes | passes | `macro_bandwidth` ≥ 1.5 GHz, the flat macro alone | 2.32 GHz | 2.37 GHz | 2.00 GHz | 2.30 GHz | `SIGNOFF OPEN` |
| `rotator`, the assembly (`signoff/assembly.toml`), 355.1 × 415.4 µm | clean | open (tool); `layout/joins.tcl`: 20 control nets joined | passes | `assembly_joins` = 0: open (tool) | | | | | `SIGNOFF OPEN` |

The sign-off's LVS refuses the kit's isolbox in a schematic ("neither a defined subcircuit nor a device
of the kit"), so the mirror's, the buffer's and the macro's LVS items stand open with a `tool:` reason;
in their place `make layout` matches each block's own netlist to its schematic with netgen and the
kit's set-up and checks each drawn well's size and taps. The assembly's LVS and extraction are refused
for the same isolbox (and its schematic's decoder is synthesis' cell list, not the routed one), and its
row, whose bench the sign-off runs only on an extracted cell, gets no value; `make assembly` runs the
same joins check and fails CI on a wrong join. The rotator's configuration is of kind models, which
has no lef check: its leaves' LEFs are judged in their own configurations. The rotator's three
planted faults are aimed at `phase_rms_tt` (the drawn load RQM made 30 % long: 2.87° at tt),
`model_agreement` (a DAC group's length: 1.35° to 1.84° over the four corners, a failed row, not an
error) and the decoder bench (a sign bit: 4,879 failures), and R18 caught all three.

What stays open is listed in `signoff/pending`: the stretch bandwidth, the replica cascode at ff_hot
(out of reach after three attempts, a scale error common to both DACs), the decoder's supply power
against its 1.5 mW budget and the mirror's against its 0.25 mA (the power row itself is met), the
isolbox items of the mirror, the buffer, the macro and the assembly (tool), and the whole sign-off's
time, 60.4 minutes here.

CI time. R18 took 60.4 minutes on 8 cores with the stock ngspice build that CI runs (R14 56.3 and R12
60.4, run with the session's environment, whose ngspice command may take a faster build); the landing's CI took 49.6 minutes for the drawn leaves'
final commit. The block configurations and the macro's take about 3 minutes before the rotator's,
the assembly and the tests 2 after it. The table gives each bench's minutes of one core in R18, from
its run folders by `doc/run_minutes.tcl` (minutes from each run's start to its last log line, with one
run a core); the assembly's row ran no bench.

| configuration | bench | runs | minutes of one core | longest run |
|---|---|---|---|---|
| rotator | static | 84 | 222.3 | 3.6 |
| rotator | tx | 4 | 116.2 | 30.0 |
| rotator | power | 1 | 30.4 | 30.4 |
| rotator | model | 4 | 10.6 | 3.0 |
| rotator | update | 4 | 10.3 | 2.7 |
| rotator | model (dac_unit_length) | 4 | 7.7 | 2.2 |
| rotator | flow | 1 | 5.6 | 5.6 |
| rotator | static (load_length) | 1 | 1.7 | 1.7 |
| core | core | 20 | 1.6 | 0.1 |
| rotator | loop | 4 | 1.5 | 0.4 |
| load | load | 80 | 1.0 | 0.0 |
| analog | analog | 4 | 0.4 | 0.1 |
| rotator | ac | 2 | 0.3 | 0.2 |
| mirror | mirror | 4 | 0.1 | 0.0 |
| rotator | decoder | 1 | 0.0 | 0.0 |
| rotator | decoder (sign_boundary) | 1 | 0.0 | 0.0 |
| buffer | buffer | 4 | 0.0 | 0.0 |
| all | | | 409.7 | |

The rotator's benches solve with KLU (design failures, note 59). Against R14 the static runs took 25
minutes of one core more and the transmit runs 10 more: R18 ran the stock ngspice build, and its
netlists carry the macro's 154 joining-wire capacitors. The figures repeat from run to run to their last
digit since the extraction writes its capacitors in a fixed order (design failures, note 68).

## 3. Commands

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice, xschem, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Set up and run the main job, every bench at every corner and the sign-off of the rotator, of each
drawn block and of the macro, then the assembly from the decoder that the rotator's flow bench routed:

    make all layout && for c in analog buffer core load mirror rotator; do signoff run signoff/$c.toml; done
    make assembly DEC_GDS=build/signoff/rotator/spec/flow/tt/results/ihp-sg13g2/rot_decoder/base/6_final.gds
    signoff run signoff/assembly.toml

Run the tests (the project's own extraction code and latch-up check, `measure/`, the PRBS generator
and the assembly's joins check, which reads the assembly that `make flow assembly` draws):

    make flow assembly && make test

`.ci/run` installs what these use and runs both, every configuration in `signoff/` (the assembly
after the rotator, from its flow bench's routed decoder, and the tests last). Other targets:

- `make sim BENCH=static CORNER=tt`: one bench at one corner while designing (`BENCH=update` for the
  phase updates).
- `make layout`: every drawn block from its script in `layout/` (the core into `build/layout/`, the
  others into `build/layout/CELL/`), each printing its computed rail drop; `layout/latchup.py` then
  stops with exit 1 where a part of a block's n+ diffusion in a p-well lies beyond 20 µm of a p-tap
  (the kit's latch-up rule LU.b read part by part: the kit's deck, as the sign-off runs it, passes an
  n+ region when any part of it is near a tap), and prints the farthest part's distance; for the
  mirror and the buffers, whose isolated wells Magic does not extract, `layout/extract.tcl` then
  writes the block's netlist (Magic's flat extraction with one isolbox a drawn well) and matches it
  to the schematic with netgen. `layout/lef.tcl` writes each block's abstract beside it (CELL.lef: Magic's `lef write -hide`,
  pins from the labelled ports, an obstruction of the rest), which each configuration lists for the
  sign-off's lef check.
- `make model CORNER=tt`: the model bench at one corner (block runs, the model and the static sweep).
- `make yield`: the model bench's block runs at the four corners, then the model over 1,000 fixed
  mismatch seeds on each corner's parameters (outside CI; its result is in the datasheet).
- `make flow`: the decoder through the kit's OpenROAD flow into `build/flow`, with its slack and DRC;
  `flow/io.tcl` puts its DA, DB and S outputs on its top edge in the order of the macro's bottom pins.
- `make assembly` (after `make layout` and `make flow`): `layout/rotator.tcl` places the macro above the
  routed decoder and draws the twenty control wires and the VDDD and VSS straps by coordinates read from
  the two blocks' pins, into `build/layout/rotator/` (GDS and LEF), and `layout/latchup.py` holds the
  whole assembly to the same latch-up rule as each block and the macro; `layout/joins.tcl` then checks in
  Magic's extraction that each control net joins the decoder's pin and the macro's pin of its name alone,
  and stops with exit 1 on a wrong join (`tests/test_joins.py` plants a cut wire, a moved label and a
  short in a copy of the assembly). The assembly's pins: the decoder's inputs on its bottom edge, the
  baseband outputs on the top edge, NA and NB on the right edge, VDDA, VDDD, VSS and IREF on the left
  edge. `signoff/assembly.toml` holds its drawn checks (DRC and LEF; its comments say why LVS is not
  run there).
- `make crossings`: the static, ac and loop benches once at each corner that the locked set leaves out
  (outside CI), then `doc/crossings.rst` from their logs.
- `make plots`: the layout pictures (each drawn block, the macro and, after `make flow assembly`, the
  assembly) and the datasheet's plots in `doc/plots/`, from a whole sign-off run.
- `make rtl synth`: regenerate the committed generated files (decoder table, stimulus, PRBS data,
  decoder cells); `make decoder` runs the decoder bench alone.

## 4. Layout of the repository

```
xschem/     the five leaf cells (.sch, .sym), netlisted by `make netlist` through the kit's xschemrc
layout/     the drawn blocks, Magic Tcl: rot_core.tcl, rot_mirror.tcl, rot_load.tcl, rot_buffer.tcl,
            rot_analog.tcl (the macro); draw.tcl (the drawing helpers they share); extract.tcl (the
            netlist of a block with isolated wells, the macro's too); wires.tcl (the macro's joining
            wires' capacitance); lef.tcl (a block's abstract); rotator.tcl (the macro above the routed
            decoder) with joins.tcl (its control nets' check); latchup.py (the n+ diffusion's reach to
            the p-taps, in KLayout) and the script of the pictures
spice/      rot_core, rot_analog, rotator; the mixer and reference fixtures; the decoder as cells and as co-simulation
rtl/        rot_decoder.sv, the table generator and its generated files, the synthesis script
benches/    static.sp, ac.sp, loop.tcl (both bias loops) with its loop-gain reading loopgain.tcl, tx.sp
            with its drivers tx.tcl (eight phase settings) and update.tcl (phase updates), which share
            transient.tcl, one ngspice run at a time; power.sp; the drawn blocks' own benches core.sp,
            mirror.sp, load.sp, buffer.sp, and the macro's analog.sp; oplog.tcl (a plain deck's run
            fails where ngspice's log voids it); the headroom replicas; the decoder benches (truth table,
            the decoder driving the model, reset), prbs.py (the PRBS7 and PRBS9 data)
model/      rot_model.sv (the real-number model), its bench model.tcl with the block runs blocks.sp, the
            model's testbench and the yield sweep yield.tcl
flow/       the decoder's OpenROAD configuration, constraints, its pins' placement io.tcl and flow.tcl, which prints slack and DRC
measure/    the extraction code: raw reader, phase, amplitude, efficiency, offset, EVM, transitions,
            settling, model agreement and yield
tests/      tests of the extraction code, the isolated wells' netlist, the headroom replicas, the loop
            bench's loop-gain reading, the PRBS generator, the latch-up check and the assembly's joins
            check (which reads the assembly: make flow assembly first); faults/ holds the planted
            faults' patches
crossings/  the configuration of the crossed corners and the script of their table
signoff/    rotator.limits.toml (locked copy), rotator.toml, one configuration a drawn block (core.toml,
            mirror.toml, load.toml, buffer.toml, analog.toml for the macro, assembly.toml for the
            assembled rotator), pending
doc/        datasheet.rst with plots/ and the script of its plots, failures.rst (design failures, cause
            and fix), design_review.rst (the review's findings and their runs), crossings.rst (generated),
            run_minutes.tcl (each bench's minutes of one core in a whole sign-off run)
```
