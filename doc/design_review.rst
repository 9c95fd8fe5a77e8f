# The project's review table

One row for each finding of the design review of the plan (design review, sections A to D): what was
done, the test or run that shows it, and its state. "Shown at tt" means a run at the typical corner shows
it; the corners and mismatch close in the second issue. Runs are named as in the README's results table
(R1 is the first issue's whole `signoff run signoff/rotator.toml`).

| ID | finding | what was done | test or run that shows it | state |
|---|---|---|---|---|
| A1 | mixer pair's common mode (serious) | the mixer fixture is the PMOS pair on its own VDDM (`spice/mixer_bb.sp`); per-side conditions replace the window | static bench prints `mixer_pair_min_current_ua` (the no-current side, at full scale) and `margin_sf_tail_fs_v` at every corner it runs | shown at every corner in R1; see the README's table |
| A2 | switch saturation binds at ff_hot | switch W 44 µm, L 0.13 µm chosen for ss_cold headroom with the ff_hot margin kept | static bench prints `margin_switch_fs_v` (V_DS − V_DSAT − 0.1 V of the on switch at full scale) at every corner | shown at every corner in R1 |
| A3 | mirror's replica cascode in triode | the reference leg is IREF → replica of the on switch (gate at VDDA = VDDD) → reference drain XREF → the reference device; VBN follows the IREF node through a long-L follower | static bench prints `xref_minus_na_v` (reference drain against NA at code 0) at every corner | shown at tt (−32 mV); at ff_hot the replica leaves saturation (about −0.1 V): open, second issue |
| A4 | output polarity | the switch map of architecture section 3 in the generator and the stimulus; the extraction code's tests swap and invert outputs | static bench prints `common_phase_deg`; tests `tests/test_static.py` (swapped, inverted, half-inverted outputs) | shown at every corner in R1 (at most 0.003°) and in the tests |
| B1 | bandwidth poles with headroom-forced sizes (serious) | switch W and L chosen jointly (NA pole about 4 GHz at ss_hot from the switch's own bench); C(NA) table in the switch schematic's notes | ac bench prints `bw_load_ghz` (load node) beside `bw_ghz` (mixer gates) | shown at tt and at the slow corners in R1, on the schematic; the extracted figure waits for the drawn core |
| B2 | sign-off time | static is one DC sweep of 512 states a run; tx one ngspice process a setting; power at tt only | CI's own time; the benches print `states`, `symbols`, `settings` | shown by R1's time (README) |
| B3 | power would count the mixer fixture (serious) | the fixture has its own supply VDDM | power bench prints `power_vdda_mw`, `power_vddd_mw`, `power_iref_mw` and `power_vddm_excluded_mw`, and sums only the first three | shown at tt in R1 (4.98 mW, VDDM's 0.76 mW left out) |
| C1 | phase contributors add linearly | budgets taken as linear | static bench prints `table_phase_rms_deg` (the table's own floor, 0.150°) beside `phase_rms_deg` | shown at every corner in R1 |
| C2 | C-only extraction cannot see rail drop | — (the layout is the second issue's) | the layout script's rail computation | pending: second issue |
| C3 | extraction code could drop failed states (serious) | states tagged; exactly 512 tags, each once, all finite; efficiency from node voltages; both ac measures required; residuals wrapped | `tests/` (pytest): short well-formed raw, repeated state, NaN first and last, missing ac measure and missing raw, residuals across ±180°, truncated and garbled raws | shown by the tests (164 passed) |
| C4 | efficiency budget against leakage | off switches leak far under 0.1 % of full scale | static bench prints `efficiency_min` and `off_switch_leak_ua` (the three off switches of DAC A at full scale) at every corner | shown at every corner in R1 |
| D1 | tx timing undefined (serious) | data launched on the falling edge, one cycle of latency, ideal from the symbol sampled at edge k, sample at k + t_d + 0.5 ns with t_d measured from the switch gates | tx bench prints `td_ns`, `td_rise_ns`, `td_fall_ns`, `td_spread_ps` and `t_sample_first_p*_ns` | shown at every corner in R1 (t_d 0.233 to 0.302 ns; the 0.25 ns budget is pending) |
| D2 | weight change dumps charge on VBN (serious) | reset loads the weights from PHASE (decoder and its co-simulation); units are switched at the gate and VBN is driven by a follower; the benches start from an operating point in reset with a pre-roll at least the settling time | decoder bench (reset without and with clock, release latency; `failures = 0`); tx bench prints `weight_settle_ns` and `vbn_dip_mv` after a full change of both DACs | shown at every corner in R1: settles in 47 to 64 ns (budget 100 ns), but VBN dips 213 to 256 mV on the way (pending, second issue) |
| D3 | sign bits where a weight is zero | sign bits on the integer code in the generator and in the bench's independent truth table | decoder bench covers codes 16, 48, 80, 112 | shown (`failures = 0`) |
