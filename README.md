# declination-rotator

A 7-bit current-efficient baseband phase rotator for the transmit element of a four-element
phased-array radio, in IHP SG13G2 with the 1.2 V `sg13_lv` devices. It turns a QPSK symbol (I and Q
data bits) and a 7-bit phase code into weighted I and Q drive for the element's upconversion mixer.
Two 6-bit current DACs, weighted by |cos(θ+45°)| and |sin(θ+45°)|, are steered by eight switches to
the I and Q loads according to the data quadrant and the weights' sign bits, so that the current
efficiency stays between 71 % and 100 % (the conventional four-source rotator swings between 50 % and
71 %). Technique: the low-power, element-scalable 60 GHz 4-element phased-array transceiver in 65 nm
CMOS, Section III.A (phase-rotating quadrature mixer).

State: fifth issue. Every block is transistors, and every leaf of the analog half is drawn in Magic and
simulated from its extraction (capacitance only): the core (the two DACs and the eight switches with
their gate circuits), the mirror, the loads and the buffers, each signed off on its own. A real-number
model of the analog half
takes its parameters from block runs at each corner and is held to the transistors, and its yield sweep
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
| `rot_analog`, `rotator` | `spice/` | the levels above the leaves; bench fixtures: `spice/mixer_bb.sp` (the mixer's baseband pair, kit resistors) and `spice/iref_source.sp` (the reference's PMOS mirror) |
| `rot_decoder` | `rtl/rot_decoder.sv` | weights from the table that `rtl/gen_table.py` generates; one-hot routes registered at CLK (one cycle of data latency); a new code taken once in four edges and shown four edges later; in reset the weights follow the PHASE pins |

## 2. Results

The core (`rot_core`) is simulated from its extraction (capacitance only: 142.3 fF on NA and 141.6 fF on
NB in R4's netlist, the layout unchanged since); the mirror, the loads and the buffers from their
schematics; the decoder from its synthesised cells (power bench) or its RTL in co-simulation (tx bench).
The datasheet gives every figure with its margin, the model's parameters, the yield, the headroom and
the decoder's flow. Runs:

- **R10**: `bash .ci/run` on a clean clone of commit 523cdf6, this issue's last commit before the
  documents quoted it, with an empty HOME and the shared documents beside it (2026-12-21), on 8 cores
  running nothing else: 242 passed, `SIGNOFF PASS` for the core and the rotator, every figure equal to
  R9's; exit 0 after 3,592 s.
- **R9**: `bash .ci/run` on a clean clone of commit 958b7f5 with an empty HOME and the shared documents
  beside it (2026-12-21), on 8 cores running nothing else: `make all layout` (rail drop 0.721 mV),
  `make test` (242 passed), `signoff run signoff/core.toml` (`SIGNOFF PASS`, the planted layout fault
  caught), then `signoff run signoff/rotator.toml` (`SIGNOFF PASS`: every row met at every corner, the
  project's two rows too, and the three planted faults caught); exit 0 after 3,820 s.
- **R8**: the same on commit 442eb1c, the previous issue's final commit (2026-12-20): `SIGNOFF PASS` for
  the core and the rotator, every row met and every planted fault caught; exit 0 after 6,827 s, on a
  machine that also ran this issue's design benches.
- **Y2**: `make yield` on the circuits of R9, with the load and switch mismatch in the model: the model
  bench's block runs at the four corners, then 1,000 fixed seeds a corner; every seed meets the phase
  and amplitude rows at every corner.
- **R4**, **X1**: the second issue's CI run and its first crossing run, for the drawn core's extracted
  capacitances and the input diode's level, which have not changed since.
- **X3**: `make -j4 crossings` on the circuits of R9, recorded in the crossings table (Crossed corners,
  section 1): every row, the tail loop's among them, is met at the nine crossings, and the 3 GHz
  stretch row is missed at all of them.

The table gives the specification's rows at the four locked corners (phase and offset over 20 mismatch
samples a corner, the worst sample or the mean ± 3σ of the signed worst). Every figure comes from R9.
The rows `tail_loop_stability` and `update_settling` are the project's own, held in `signoff/rotator.toml`
until they are locked.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| `phase_rms` | ≤ 1.5° | 0.231° | 0.290° | 0.244° | 0.207° | extracted core |
| `phase_rms_tt` | ≤ 1.5° | 0.173° | | | | extracted core |
| `amplitude_pp` | ≤ 0.8 dB | 0.213 dB | 0.223 dB | 0.218 dB | 0.206 dB | extracted core |
| `efficiency` | ≥ 0.68 | 0.7071 | 0.7071 | 0.7071 | 0.7071 | extracted core |
| `bandwidth` | ≥ 1.5 GHz | | 2.47 GHz | 2.08 GHz | | extracted core |
| `evm` | ≤ 6 % | 0.310 % | 0.193 % | 0.249 % | 0.391 % | extracted core, decoder RTL |
| `offset` | ±12 mV | −8.58/+6.27 mV | −8.64/+6.31 mV | −8.54/+6.25 mV | −8.60/+6.33 mV | schematic with the extracted core |
| `power` | ≤ 9 mW | 5.55 mW | | | | extracted core, decoder cells |
| `mirror_stability` | ≥ 45° | 70.0° | 90.3° | 77.1° | 70.7° | schematic mirror, extracted load |
| `model_agreement` | ≤ 0.5° | 0.028° | 0.033° | 0.045° | 0.080° | model against the extracted core |
| `decoder` | 0 | 0 of 39,665 checks | | | | RTL |
| `flow_setup`, `flow_hold` | ≥ 0 ns | 0.021 ns, 0.100 ns | | | | routed decoder, slow and fast libraries |
| `flow_drc` | 0 | 0 | | | | routed decoder's GDS |
| `tail_loop_stability` | ≥ 45° | 112.8° | 106.1° | 109.0° | 117.1° | schematic mirror, extracted load |
| `update_settling` | ≤ 100 ns | 76.5 ns | 73.7 ns | 75.5 ns | 84.7 ns | extracted core, decoder RTL |
| stretch `phase_rms_stretch` | ≤ 0.8° | 0.231° | 0.290° | 0.244° | 0.207° | met |
| stretch `bandwidth_stretch` | ≥ 3 GHz | | 2.47 GHz | 2.08 GHz | | missed |

The drawn core's own configuration (`signoff/core.toml`, R9) finds no DRC violation, matches LVS (216
devices, 29 ports), holds the two DACs' full scales within 0.495 % of each other over 20 samples a corner
(limit 1 %) and catches the planted layout fault. The rotator's three planted faults are aimed at
`phase_rms_tt` (the load's length: 2.73° at tt), `model_agreement` (a DAC group's length: 1.35° to
1.84° over the four corners) and the decoder bench (a sign bit: 4,879 failures), and R9 caught all three.

What stays open is listed in `signoff/pending`: the stretch bandwidth, the replica cascode at ff_hot
(out of reach after three attempts, a scale error common to both DACs), the decoder's supply power
against its 1.5 mW budget (the power row itself is met) and the whole sign-off's time, which meets
the 60 minutes aimed at in R10 but not in R9.

CI time. R10 took 59.9 minutes on 8 cores and R9, on the same code, 63.7, against 95 to 114 minutes
for the runs before this issue's changes and the 60 minutes aimed at. The runs of R10 add to 405
minutes of one core (51 minutes on 8 cores at best), so the schedule is nearly full. The update
bench's four runs start last, because signoff starts the locked rows' runs first and
`update_settling` is still the project's own row; they end after the static runs with half the cores
idle, and the faults' four minutes follow. The table gives each bench's minutes of one core in R10,
from its run folders by `doc/run_minutes.tcl` (minutes from each run's start to its last log line,
with one run a core).

| bench | runs | minutes of one core | longest run |
|---|---|---|---|
| static | 84 | 200.5 | 7.8 |
| tx | 4 | 91.4 | 23.8 |
| update | 4 | 47.8 | 12.1 |
| power | 1 | 32.1 | 32.1 |
| model | 4 | 10.8 | 3.2 |
| flow | 1 | 8.7 | 8.7 |
| faults (model, static, decoder) | 6 | 10.6 | 2.5 |
| loop, ac, decoder | 7 | 1.5 | 0.3 |
| core configuration | 20 | 1.3 | 0.1 |

A static run costs 2.4 minutes for 512 states, mostly the transistor models' evaluation (design
failure 39), and a transmit setting 3 minutes for 47 ns of co-simulation; the power run, which took an
hour before its pre-roll was cut, now takes 32 minutes.

## 3. Commands

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice, xschem, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Set up and run the main job, every bench at every corner and the sign-off of the rotator and of each
drawn block:

    make all layout && for c in buffer core load mirror rotator; do signoff run signoff/$c.toml; done

Run the tests (the project's own extraction code, `measure/`, and the PRBS generator):

    make test

`.ci/run` installs what these use and runs both, every configuration in `signoff/`. Other targets:

- `make sim BENCH=static CORNER=tt`: one bench at one corner while designing (`BENCH=update` for the
  phase updates).
- `make layout`: every drawn block from its script in `layout/` (the core into `build/layout/`, the
  others into `build/layout/CELL/`), each printing its computed rail drop; for the mirror and the
  buffers, whose isolated wells Magic does not extract, `layout/extract.tcl` then writes the block's
  netlist (Magic's flat extraction with one isolbox a drawn well) and matches it to the schematic with
  netgen.
- `make model CORNER=tt`: the model bench at one corner (block runs, the model and the static sweep).
- `make yield`: the model bench's block runs at the four corners, then the model over 1,000 fixed
  mismatch seeds on each corner's parameters (outside CI; its result is in the datasheet).
- `make flow`: the decoder through the kit's OpenROAD flow into `build/flow`, with its slack and DRC.
- `make crossings`: the static, ac and loop benches once at each corner that the locked set leaves out
  (outside CI), then `doc/crossings.rst` from their logs.
- `make plots`: the layout picture and the datasheet's plots in `doc/plots/`, from a whole sign-off run.
- `make rtl synth`: regenerate the committed generated files (decoder table, stimulus, PRBS data,
  decoder cells); `make decoder` runs the decoder bench alone.

## 4. Layout of the repository

```
xschem/     the five leaf cells (.sch, .sym), netlisted by `make netlist` through the kit's xschemrc
layout/     the drawn blocks, Magic Tcl: rot_core.tcl, rot_mirror.tcl, rot_load.tcl, rot_buffer.tcl;
            extract.tcl (the netlist of a block with isolated wells) and the script of the pictures
spice/      rot_core, rot_analog, rotator; the mixer and reference fixtures; the decoder as cells and as co-simulation
rtl/        rot_decoder.sv, the table generator and its generated files, the synthesis script
benches/    static.sp, ac.sp, loop.tcl (both bias loops) with its loop-gain reading loopgain.tcl, tx.sp
            with its drivers tx.tcl (eight phase settings) and update.tcl (phase updates), which share
            transient.tcl, one ngspice run at a time; power.sp, core.sp, the decoder benches (truth table,
            the decoder driving the model, reset), prbs.py (the PRBS7 and PRBS9 data)
model/      rot_model.sv (the real-number model), its bench model.tcl with the block runs blocks.sp, the
            model's testbench and the yield sweep yield.tcl
flow/       the decoder's OpenROAD configuration, constraints and flow.tcl, which prints slack and DRC
measure/    the extraction code: raw reader, phase, amplitude, efficiency, offset, EVM, transitions,
            settling, model agreement and yield
tests/      tests of the extraction code, the isolated wells' netlist, the headroom replicas, the loop
            bench's loop-gain reading and the PRBS generator; faults/
            holds the planted faults' patches
crossings/  the configuration of the crossed corners and the script of their table
signoff/    rotator.limits.toml (locked copy), rotator.toml, one configuration a drawn block (core.toml,
            mirror.toml, load.toml, buffer.toml), pending
doc/        datasheet.rst with plots/ and the script of its plots, failures.rst (design failures, cause
            and fix), design_review.rst (the review's findings and their runs), crossings.rst (generated),
            run_minutes.tcl (each bench's minutes of one core in a whole sign-off run)
```
