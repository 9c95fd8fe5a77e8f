# declination-rotator

A 7-bit current-efficient baseband phase rotator for the transmit element of a four-element
phased-array radio, in IHP SG13G2 with the 1.2 V `sg13_lv` devices. It turns a QPSK symbol (I and Q
data bits) and a 7-bit phase code into weighted I and Q drive for the element's upconversion mixer.
Two 6-bit current DACs, weighted by |cos(θ+45°)| and |sin(θ+45°)|, are steered by eight switches to
the I and Q loads according to the data quadrant and the weights' sign bits, so that the current
efficiency stays between 71 % and 100 % (the conventional four-source rotator swings between 50 % and
71 %). Technique: the low-power, element-scalable 60 GHz 4-element phased-array transceiver in 65 nm
CMOS, Section III.A (phase-rotating quadrature mixer).

State: third issue. Every block is transistors; the core (the two DACs and the eight switches with their
gate circuits) is drawn in Magic and simulated from its extraction (capacitance only); the mirror, the
loads and the buffers are simulated from their schematics. A real-number model of the analog half takes
its parameters from block runs at each corner and is held to the transistors; the decoder goes through the
kit's OpenROAD flow. The datasheet, `doc/datasheet.rst`, gives every row at every corner. What is not met
is listed in `signoff/pending`, which CI prints.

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
| `rot_mirror` | `xschem/rot_mirror.sch` | IREF into an NMOS input diode (0.43 to 0.52 V over the corners and crossings, R4 and X1), returned by a PMOS mirror into the sense node; replica of the on switch over the reference (3.125 units); VBN driven by a body-tied W/L 200/5 follower; VBSF for the buffer tails, raised by a replica of the idle follower and mixer device where the idle side would starve |
| `rot_dac` (x2) | `xschem/rot_dac.sch` | 63 units W 3 µm L 2 µm, each its own instance, in binary groups switched at the gate (VBN or VSS); one dummy |
| `rot_switch` | `xschem/rot_switch.sch` | 8 NMOS switches (the units' cascodes) with skewed two-inverter drivers, rise before fall |
| `rot_load` | `xschem/rot_load.sch` | 4 rppd, 6 µm x 4.6 µm, 211 Ω |
| `rot_buffer` (x4) | `xschem/rot_buffer.sch` | NMOS source follower W 28 µm L 0.3 µm, body on source in the kit's isolated well; tail of ten W/L 4/1 fingers sized for 300 µA |
| `rot_core` | `layout/rot_core.tcl` (drawn), `spice/rot_core.sp` (its schematic) | the two DACs (128 sites in a common-centroid interleave with a dummy ring) and the switch row with its drivers on the array's centre line |
| `rot_analog`, `rotator` | `spice/` | the levels above the leaves; bench fixtures: `spice/mixer_bb.sp` (the mixer's baseband pair, kit resistors) and `spice/iref_source.sp` (the reference's PMOS mirror) |
| `rot_decoder` | `rtl/rot_decoder.sv` | weights from the table that `rtl/gen_table.py` generates; one-hot routes registered at CLK (one cycle of data latency); a new code taken once in four edges and shown four edges later; in reset the weights follow the PHASE pins |

## 2. Results

The core (`rot_core`) is simulated from its extraction (capacitance only: 142.3 fF on NA and 141.6 fF on NB,
the sum of the extracted capacitances on each node in R4's netlist);
the mirror, the loads, the buffers and the decoder's cells from their schematics and netlists. The loop
bench reads the extracted core from signoff's netlist like the plain decks. Runs:

- **R4**: `bash .ci/run` on a clean clone of commit 39ea5ef with an empty HOME and the shared documents
  beside it (2026-12-20): `make all layout` (rail drop 0.721 mV), `make test` (170 passed), then
  `signoff run signoff/core.toml`, verdict `SIGNOFF PASS`, and `signoff run signoff/rotator.toml`, every
  corner, 20 mismatch samples where a row asks for them, verdict `SIGNOFF OPEN` (all that failed is
  pending); exit 0 in 94.5 minutes on 8 cores (see "CI time" below). Each item is in
  `build/signoff/NAME/report.json`, each run's log under `build/signoff/NAME/spec/`.
- **X1**: `make -j7 crossings` on the circuits of commit 39ea5ef (2026-12-20): the static, ac and loop
  benches once at each of nine crossings, recorded in `doc/crossings.rst`. Every row is met there; the
  3 GHz stretch row is missed at all nine, and the load drop at full scale reads 0.254 V at tt with
  worst-case passives, over the architecture's 0.25 V (pending).
- **R1**: the first issue's CI run (commit 8a2e9ad, schematic only), for comparison in the review table.

The table gives the specification's rows at the four locked corners (limits from the locked limits;
phase and offset over 20 mismatch samples a corner, the worst sample or the mean ± 3σ of the signed worst).

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | run | state |
|---|---|---|---|---|---|---|---|---|
| `phase_rms` | rms phase error, 128 codes, worst sample | ≤ 1.5° | 0.231° | 0.290° | 0.244° | 0.206° | R4 | met, extracted core |
| `phase_rms_tt` | the same at tt, no mismatch | ≤ 1.5° | 0.174° | | | | R4 | met, extracted core |
| `amplitude_pp` | peak-to-peak over the codes | ≤ 0.8 dB | 0.213 dB | 0.223 dB | 0.218 dB | 0.207 dB | R4 | met |
| `efficiency` | worst code | ≥ 0.68 | 0.7071 | 0.7071 | 0.7071 | 0.7071 | R4 | met |
| `bandwidth` | -3 dB, NA/NB to the mixer gates (slow corners) | ≥ 1.5 GHz | | 2.44 GHz | 2.06 GHz | | R4 | met, extracted core |
| `evm` | 8 settings, 1 GS/s PRBS7/PRBS9 QPSK | ≤ 6 % | 0.31 % | 0.19 % | 0.25 % | 0.39 % | R4 | met |
| `offset` | mean ± 3σ of the signed worst | ±12 mV | −8.60/+6.29 mV | −8.66/+6.32 mV | −8.56/+6.26 mV | −8.62/+6.34 mV | R4 | met |
| `power` | VDDA + VDDD + IREF, tt | ≤ 9 mW | 4.59 mW (VDDA 3.68, VDDD 0.78, IREF 0.12; VDDM 0.85 and the drivers 0.16 not counted) | | | | R4 | met |
| `mirror_stability` | phase margin of the bias loop, extracted core's VBN load | ≥ 45° | 78.6° | 87.5° | 81.8° | 79.7° | R4 | met |
| `decoder` | failures against the truth table | 0 | 0 | | | | R4 | met |
| `model_agreement`, `flow_setup`, `flow_hold`, `flow_drc` | | | | | | | | not built yet (third issue) |
| stretch `phase_rms_stretch` | | ≤ 0.8° | 0.231° | 0.290° | 0.244° | 0.206° | R4 | met |
| stretch `bandwidth_stretch` | | ≥ 3 GHz | | 2.44 GHz | 2.06 GHz | | R4 | missed |

The drawn core's own configuration (`signoff/core.toml`, R4): DRC no violation (the kit's deck; density
rules are run only on cells marked for them and antenna rules not at all), LVS 216 devices and 29 ports
match, the full-scale match of the two DACs 0.495 % worst over 20 samples a corner (limit 1 %), and the
planted layout fault (an open drain) caught by LVS. The planted circuit fault (the load resistors' length)
is caught by `phase_rms_tt` (2.28° against 1.5°).

The next table gives the headroom of architecture section 4 at full scale (DAC at 63 LSB), static bench
without mismatch (R4); margins are V_DS − V_DSAT − 0.1 V and must be ≥ 0.

| figure | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| unit margin (DAC node) | 0.209 V | 0.083 V | 0.039 V | 0.339 V | R4 |
| on-switch margin | 0.125 V | 0.205 V | 0.123 V | 0.052 V | R4 |
| follower tail margin | 0.227 V | 0.089 V | 0.057 V | 0.367 V | R4 |
| load drop at full scale (≤ 0.25 V) | 0.232 V | 0.230 V | 0.239 V | 0.228 V | R4 |
| mixer pair, no-current side (≥ 10 µA) | 61 µA | 20 µA | 43 µA | 124 µA | R4 |
| reference input: `margin_iref_v` (≥ 0) | 0.442 V | 0.311 V | 0.252 V | 0.578 V | R4 |
| DAC full scale | 1.059 mA | 0.964 mA | 0.988 mA | 1.142 mA | R4 |
| buffer tail, full-scale side / idle side | 312 / 330 µA | 260 / 281 µA | 270 / 287 µA | 359 / 373 µA | R4 |
| reference drain − NA at code 0 (review A3) | −41 mV | −22 mV | −27 mV | −164 mV | R4 |
| off-switch leakage (≤ 1 µA) | 5e-11 µA | 6e-14 µA | 9e-9 µA | 4e-10 µA | R4 |

The last table gives the timing and transition figures of the tx bench (R4). t_d is the clock-to-switch
delay (mean of the switch gates' 50 % crossings, the co-simulated decoder standing in for the kit's flop
with 150 ps); the excursion is the peak of a load node beyond its settled level at a transition.

| figure | budget | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| t_d | ≤ 0.35 ns | 0.263 ns | 0.313 ns | 0.316 ns | 0.235 ns |
| spread between the switch gates | ≤ 25 ps | 10.2 ps | 19.2 ps | 19.0 ps | 6.8 ps |
| settling to 1 % after t_d | ≤ 0.5 ns | 0.307 ns | 0.339 ns | 0.372 ns | 0.291 ns |
| excursion at a transition | shown | 67.5 mV (31 %) | 49.0 mV (23 %) | 48.8 mV (22 %) | 80.8 mV (38 %) |
| weight change of both DACs: settling to 0.5 % | ≤ 100 ns | 76.7 ns | 90.4 ns | 99.1 ns | 84.4 ns |
| the same: VBN dip | (pending) | 190 mV | 165 mV | 206 mV | 205 mV |

CI time. R4 took 94.5 minutes against the 30 minutes aimed at. The static bench's 80 mismatch runs took
the cores for the first 21 minutes; each corner's tx bench then ran its nine transients (the weight-change
run and the eight phase settings) one after another, about 7 minutes each with the co-simulated decoder,
the kit's driver cells and the extracted core, 63 minutes in all; the faults and the core's configuration
took the last 6 minutes. Starting the tx benches first and running a corner's settings side by side are
the remedies to try next.

## 3. Commands

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice, xschem, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Set up and run the main job, every bench at every corner and the sign-off of the rotator and of the
drawn core:

    make all layout && signoff run signoff/rotator.toml && signoff run signoff/core.toml

Run the tests (the project's own extraction code, `measure/`, and the PRBS generator):

    make test

`.ci/run` installs what these use and runs both, every configuration in `signoff/`. Other targets:

- `make sim BENCH=static CORNER=tt`: one bench at one corner while designing.
- `make layout`: the core drawn by `layout/rot_core.tcl` into `build/layout/rot_core.gds`; it prints the
  computed source-rail drop.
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
layout/     rot_core.tcl (the drawn core, Magic Tcl) and the script of its picture
spice/      rot_core, rot_analog, rotator; the mixer and reference fixtures; the decoder as cells and as co-simulation
rtl/        rot_decoder.sv, the table generator and its generated files, the synthesis script
benches/    static.sp, ac.sp, loop.tcl, tx.sp with its driver tx.tcl (one ngspice run a setting, three at once),
            power.sp, core.sp, the decoder benches (truth table, the decoder driving the model, reset),
            prbs.py (the PRBS7 and PRBS9 data)
model/      rot_model.sv (the real-number model), its bench model.tcl with the block runs blocks.sp, the
            model's testbench and the yield sweep yield.tcl
flow/       the decoder's OpenROAD configuration, constraints and flow.tcl, which prints slack and DRC
measure/    the extraction code: raw reader, phase, amplitude, efficiency, offset, EVM, transitions,
            settling, model agreement and yield
tests/      tests of the extraction code and of the PRBS generator; faults/ holds the planted faults' patches
crossings/  the configuration of the crossed corners and the script of their table
signoff/    rotator.limits.toml (locked copy), rotator.toml, core.toml, pending
doc/        datasheet.rst with plots/ and the script of its plots, failures.rst (design failures, cause
            and fix), design_review.rst (the review's findings and their runs), crossings.rst (generated)
```
