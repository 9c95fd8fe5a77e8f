declination-rotator: 7-bit current-efficient baseband phase rotator
===================================================================

IHP SG13G2, 1.2 V ``sg13_lv`` devices. Every figure names the run that made it; the runs are listed in
section 11.

1. What the IP is
-----------------

The rotator sits in the transmit element of a phased-array radio, between the symbol source and the
element's upconversion mixer. It takes a QPSK symbol as two data bits and a 7-bit phase code, and
drives the mixer's baseband inputs with the symbol turned by the code's angle, θ = PHASE · 2.8125°.
Two 6-bit current DACs carry the magnitudes of cos(θ + 45°) and sin(θ + 45°), and eight switches steer
each DAC to the I or the Q load with the sign that the symbol's quadrant and the code's sign bits call
for. Only the current that reaches the output is drawn, so the current efficiency stays between 71 %
and 100 % over the codes, where a rotator that sums weighted I and Q currents wastes up to half.

The table gives the main figures at the typical corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - run
   * - phase resolution
     - 2.8125° (128 codes)
     - by construction
   * - rms phase error, 128 codes, extracted core, no mismatch
     - RESULT
     - R5
   * - amplitude variation over the codes
     - RESULT
     - R5
   * - worst-code current efficiency
     - RESULT
     - R5
   * - bandwidth, DAC node to the mixer gates (ss_hot, extracted)
     - RESULT
     - R5
   * - EVM at 1 GS/s QPSK, eight settings
     - RESULT
     - R5
   * - supply power at 1 GS/s (VDDA, VDDD and IREF)
     - RESULT
     - R5
   * - full-scale DAC current
     - RESULT
     - R5
   * - drawn core (two DACs and the switch row)
     - RESULT
     - R5

2. Pins
-------

The table gives the pins of the top level, ``rotator`` (the analog half ``rot_analog`` and the decoder
``rot_decoder``).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDDA
     - supply
     - 1.08 to 1.32 V: loads, followers, bias mirror
   * - VDDD
     - supply
     - 1.08 to 1.32 V, equal to VDDA: decoder, switch drivers, DAC gate switches
   * - VSS
     - ground
     - common ground and substrate
   * - IREF
     - input
     - 50 µA reference current, sunk by the IP from a PMOS mirror on VDDA; the pin sits near 0.45 V
   * - CLK
     - input
     - symbol clock, 1 GHz
   * - RST_N
     - input
     - asynchronous reset, active low
   * - PHASE[6:0]
     - input
     - phase code, θ = PHASE · 2.8125°
   * - I_DATA, Q_DATA
     - input
     - symbol bits, 1 for +1 and 0 for −1
   * - BBIP, BBIM, BBQP, BBQM
     - output
     - mixer-gate voltages; vI = V(BBIP) − V(BBIM), vQ = V(BBQP) − V(BBQM)
   * - NA, NB
     - test
     - the two DAC nodes, for the bandwidth measurement; left open in use

3. Operation and timing
-----------------------

In normal operation the decoder samples PHASE, I_DATA and Q_DATA at each rising edge of CLK. From the
code it takes the DAC weights WA ≈ 63·|cos(θ + 45°)| and WB ≈ 63·|sin(θ + 45°)| from a 128-entry table,
and the sign bits from k = (PHASE + 16) mod 128, so that the four codes whose weight is exactly zero
still have a defined sign. From the symbol it takes the route (DAC A to I when I = Q, else to Q) and the
polarities (A positive when Q differs from the cos sign bit, B positive when I differs from the sin
sign bit). The one-hot switch controls, the weights and the signs are registered, so all of them move
on one edge and the output of period k belongs to the symbol sampled at edge k: one cycle of latency.

The output moves t_d after the clock edge that carries the new symbol, the delay of the decoder's flop
and the switch driver. The table gives the timing at the four corners, from the tx bench.

TIMING TABLE

Reset is asynchronous. While RST_N is low the weights follow the table at the PHASE pins and the
switches hold a legal state (A into OIM, B into OQM), so a circuit that starts in reset already holds
its phase setting. After release the switches follow the data from the first edge and the weights come
from their registers from the second.

A change of the phase code moves the DAC weights. The units' gates are switched between VBN and ground,
so a full change of both DACs dumps charge on VBN; the bias loop restores it. The table gives that
recovery at the four corners.

WEIGHT CHANGE TABLE

4. Results at the four corners
------------------------------

The corners are the specification's: tt (1.20 V, 27 °C), ss_cold (1.08 V, −40 °C, worst-case passives),
ss_hot (1.08 V, 85 °C, worst-case passives) and ff_hot (1.32 V, 85 °C, best-case passives). The drawn
core (the two DACs, the switches and their drivers) is simulated from its extracted netlist
(capacitance only); the mirror, the loads and the followers from their schematics; the decoder from its
synthesised cells (power bench) or its RTL in co-simulation (tx bench). The table gives every row of
the specification at every corner where it applies, with its margin to the limit and its source.

ROWS TABLE

5. Headroom
-----------

The stack is closed at 1.08 V by letting the distribution switches act as the units' cascodes. The
table gives the margins at full scale (DAC at 63 LSB), each V_DS − V_DSAT − 0.1 V, from the static
bench without mismatch.

HEADROOM TABLE

6. The model and its agreement
------------------------------

``model/rot_model.sv`` is a real-number SystemVerilog model of the analog half. Each DAC is a sum of
unit currents I_u·(1 + e_g)·(1 + ε_i)·(1 + λ·(V_N − V_N0)), with e_g the error of binary group g, ε_i a
unit's mismatch and λ the units' slope against their V_DS. The DAC node V_N = VDDD − V_T,sw −
√(I/β_sw) follows the on-switch's V_GS at the DAC's current, solved with the units' slope. The off
switches leak into their loads, the loads turn the currents into voltages, and each follower maps its
input to the mixer gate with a level, a gain and a curvature, plus an offset under mismatch.

The model bench (``model``) takes these parameters from short block runs at the corner through the
netlist as simulated: the mirror and one DAC through the switches into the loads at twelve codes, a
DAC on a held node for the group currents and λ, a follower swept over a load node's swing into the
mixer pair, and a fixed-seed run of 64 units and 8 followers with the kit's mismatch models for the
σ of a unit and of a follower's level. It writes them to a parameter file in its run folder, runs the
decoder's RTL into the model over all 512 states, runs the static sweep on transistors, and compares
the two code by code. The table gives the parameters and the agreement at the four corners.

MODEL TABLE

7. Yield
--------

``make yield`` runs the model bench's block runs at the four corners and then the model over 1,000
fixed seeds on each corner's parameters, each seed a fresh draw of all 126 units and the four
followers. The table gives the share of seeds that meet both the phase and the amplitude rows, and the
worst seed.

YIELD TABLE

8. Decoder and its flow
-----------------------

The decoder is synthesisable SystemVerilog. Its RTL is checked by three benches that run in CI: the
quadrant truth table over every code and symbol, a self-checking bench that drives the model from the
RTL over every code and symbol (the output phase within 1.5° of the ideal rotation and the level within
0.5 dB of its mean, with the symbol changing each cycle so that the latency is checked too), and a
reset test in Icarus that fails on any unknown output. ``flow/`` takes it through the kit's stock
OpenROAD flow at a 1.000 ns clock with the slow and fast libraries and a 5 % derate. The table gives the
results.

FLOW TABLE

9. Layout of the core
---------------------

The core is drawn by a Magic Tcl script: 128 unit sites (63 of DAC A, 63 of DAC B and two dummies) in a
common-centroid interleave inside a dummy ring, with the switch row and its drivers on the array's
centre line so that NA and NB stay short. The source rails are star-connected and wide enough for a
computed drop of 0.721 mV across the array.

LAYOUT TABLE

.. image:: plots/rot_core_layout.png
   :width: 480

10. How the technique was adapted to SG13G2
-------------------------------------------

The reference design (A Low-Power and Element-Scalable 60 GHz 4-Element Phased-Array Transceiver in
65 nm CMOS, section III.A) combines the rotator with the Gilbert mixer, uses two 5-bit DACs with the
upper four bits thermometer coded, and steers them with eight switches. Four things changed on this
kit.

The switches are the units' cascodes. At 1.08 V there is no room for a cascoded unit below a switch
and a load. The DAC units stay uncascoded with a long channel (W 3 µm, L 2 µm), and the on-switch
(W 44 µm, L 0.13 µm, gate at VDDD) holds the DAC node at VDDD − V_GS. The short switch has the kit's
highest threshold, which keeps the switch in saturation at ff_hot, and the widest margin it can give
the units at ss_cold.

The mixer's input pair is PMOS. An NMOS pair cannot take the common mode that a 1.08 V load node leaves
after a follower. The followers are NMOS with their body on the source in the kit's isolated well, so
the PMOS pair's V_SG is I·R_L plus the follower's V_GS, which does not follow the supply. A replica of
the idle follower and the mixer device in the mirror raises the followers' tails where the PMOS would
otherwise starve on the idle side (fs at −40 °C).

The units are switched at their gates, and VBN is driven by a follower. Switching the gates between
VBN and ground keeps the DAC node free of switch resistance, but each full weight change moves about
1.5 pC on VBN. A body-tied follower (W/L 200/5) drives VBN inside the mirror's loop, and the loop's
dominant pole was moved up until the recovery sat well inside the 100 ns budget (section 3).

The table has six bits, with its floor stated. The weights are integers chosen within one LSB of
63·|cos| and 63·|sin| for the least phase error in a 0.2 dB amplitude window, so the table alone
gives 0.150° rms of phase error and 0.188 dB of amplitude variation. The six binary-weighted bits
replace the reference's thermometer-coded upper bits, because the common-centroid array puts every
binary group's centroid at the array centre.

11. Runs
--------

The figures above come from these runs.

RUNS LIST

12. Plots
---------

The plots are made by ``doc/plots.tcl`` from the runs of R5 (``make plots``).

.. image:: plots/phase_amplitude.png
   :width: 560

.. image:: plots/constellation.png
   :width: 420

.. image:: plots/bandwidth.png
   :width: 560

.. image:: plots/transition.png
   :width: 560
