Crossings of the ranges
=======================

The channel is signed off at the three corners of the lock: tt at 1.8 V and 27 C; ss at 1.62 V and
-20 C with the passives high; ff at 1.98 V and 85 C with the passives low. The specification's ranges
allow other combinations, so before the corners count as closed you run each block's shortest bench
once at three crossings of those ranges. This document tells you how, and what the runs gave.

.. list-table:: The crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - high
   * - tt_cold_high_supply
     - tt
     - 1.98 V
     - -20 C
     - typical

Running the crossings
---------------------

``make crossings`` draws the pixel core, checks crossings/crossings.toml with ``signoff validate`` and
runs every bench of the table below at the three crossings, two simulations at once, into
build/crossings. CI does not run this configuration, and the locked file is untouched:
crossings/crossings.toml defines the three crossings as its corners and mirrors the rows with the same
limits.

The configuration simulates the channel as signoff/ricora.toml does. The pixel core is a ``[[cell]]``
with its layout build/layout/pixel_core.gds and ``parasitics = "c"``, in place of its four children, so
every bench runs on its extraction (capacitance only). The column sink, the phase generator and the bias
cell stay schematics. A whole run takes about 5 minutes on two cores. ``make crossings`` fails when a
row is missed or a bench gives no figure, and the log in build/crossings.log names it.

.. list-table:: Benches and rows
   :header-rows: 1

   * - Block
     - Bench
     - Row
     - Limit
   * - bias_cell
     - startup
     - startup (mirrors the locked row)
     - at most 5 us
   * - bias_cell
     - bias_loop
     - bias_stability (mirrors the locked row)
     - at least 45 degrees
   * - phase_gen
     - wakeup
     - wakeup (mirrors the locked stretch row)
     - at most 5 clocks
   * - comparator, reset_driver, pixel_node
     - threshold
     - decision_time (the plan's budget)
     - at most 30 ns
   * - follower, column_sink
     - noise
     - read_noise (mirrors the locked row, at 85 C)
     - at most 120 e- rms
   * - follower, column_sink
     - readout
     - readout_saturation, readout_linearity, read_step (mirror the project's rows)
     - at least 25 mV; at most 0.5 %; -1 to +1 mV

Note three things before you read the results:

- The threshold row of the lock is a sigma over 40 mismatch seeds. At three crossings that would cost
  hours, so ``make crossings`` passes ``--samples 0``, which leaves that row out, and the threshold bench
  runs once without mismatch. Its decision time is judged against the plan's 30 ns budget. The walk
  moves the node by one step of 2.9 to 3.4 mV a clock, so the overdrive at the decision is up to one
  step, more than the budget's 1 mV.
- The read-noise row states 85 C, so the noise bench runs at 85 C at every crossing, with the crossing's
  process, supply and passives.
- signoff prints "on the schematic" for every row, because the sink, the phase generator and the bias
  cell are schematics. The pixel core in these runs is its extracted layout.

Runs
----

Every run used ngspice 45 with the kit's models, and the pixel core extracted from
layout/pixel_core.tcl as it stands at commit 5df0f02, unchanged up to commit 5140003. Runs C1 and C2 are
the crossings. Runs L1 to L4 give the same benches at the lock's corners (tt, slow, fast), from
``signoff sim signoff/ricora.toml BENCH --corner tt,slow,fast``, because a change to the sink must keep
the locked rows there.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and folder
     - Commit
   * - C1
     - ``make crossings``, into build/crossings (kept as build/crossings_drawn_before)
     - 713e9ab, the sink as one w=7 device
   * - C2
     - ``make crossings``, into build/crossings
     - ad45e91, the sink as ten w=1 devices (tried, not kept)
   * - L1
     - readout at tt, slow and fast, into build/base_readout
     - de3020f, the sink as one w=7 device
   * - L2
     - readout, noise, startup and bias_loop at tt, slow and fast, into build/final_lock
     - ad45e91
   * - L3
     - power at tt, into build/final_power
     - ad45e91
   * - L4
     - ripple at tt, slow and fast, into build/final_ripple
     - ad45e91
   * - L5
     - estimate at tt, slow and fast, into build/final_estimate
     - ad45e91
   * - L6
     - estimate at tt and at fast, into build/base_estimate and build/base_estimate_fast
     - de3020f, the sink as one w=7 device

Results
-------

The committed channel (run C1, the sink as one w=7 device) misses three rows at the crossings: the
column's margin above the sink's knee at the slow, cold crossing with low passives, the READ step at the
fast, hot crossing at 1.62 V, and the plan's decision-time budget at the two cold crossings. A sink of
ten copies of its reference diode (run C2) mends both readout rows, but it moves the estimate row at
the lock's fast corner out of its bound, so it was not kept (see What was tried). Every other row is met
at the three crossings.

bias_cell
~~~~~~~~~

Start-up holds at every crossing. The slowest is the fast, hot crossing at 1.62 V, where the high
resistors give the least bias current, and at 2.95 us it is still inside the plan's 3 us budget. The
loop's margin is least there too. The bias cell was not changed, and runs C1 and C2 give the same
figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result (run C1)
     - At the lock's corners, tt / slow / fast (run L2)
   * - ss_cold_low_passives
     - startup
     - settle_us
     - at most 5 us
     - 1.95 us, met (bias 152.9 nA)
     - 1.95 / 2.25 / 1.95 us
   * - ff_hot_low_supply
     - startup
     - settle_us
     - at most 5 us
     - 2.95 us, met (bias 75.8 nA)
     - 1.95 / 2.25 / 1.95 us
   * - tt_cold_high_supply
     - startup
     - settle_us
     - at most 5 us
     - 1.95 us, met (bias 123.8 nA)
     - 1.95 / 2.25 / 1.95 us
   * - ss_cold_low_passives
     - bias_loop
     - phase_margin_deg
     - at least 45 degrees
     - 64.2 degrees at 1.96 MHz, met (break 70.4, overshoot 10.4 %)
     - 59.9 / 60.3 / 70.0 degrees
   * - ff_hot_low_supply
     - bias_loop
     - phase_margin_deg
     - at least 45 degrees
     - 58.5 degrees at 1.03 MHz, met (break 63.8, overshoot 11.5 %)
     - 59.9 / 60.3 / 70.0 degrees
   * - tt_cold_high_supply
     - bias_loop
     - phase_margin_deg
     - at least 45 degrees
     - 59.6 degrees at 1.93 MHz, met (break 66.0, overshoot 10.8 %)
     - 59.9 / 60.3 / 70.0 degrees

phase_gen
~~~~~~~~~

The first decision after power-down release comes one clock after it with CLK high at the release and
two with CLK low, at every crossing (runs C1 and C2 alike). The lock's corners give 2 clocks too
(README).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result (run C1)
   * - ss_cold_low_passives
     - wakeup
     - first_decision_clocks
     - at most 5 clocks (stretch)
     - 2 clocks, met
   * - ff_hot_low_supply
     - wakeup
     - first_decision_clocks
     - at most 5 clocks (stretch)
     - 2 clocks, met
   * - tt_cold_high_supply
     - wakeup
     - first_decision_clocks
     - at most 5 clocks (stretch)
     - 2 clocks, met

comparator, reset_driver and pixel_node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn comparator decides at every crossing, and the reset driver resets the node at the decision. It
is slow at the two cold crossings: 47.7 ns at ss with low passives and 39.3 ns at tt and 1.98 V, against
the plan's 30 ns budget, with one walk step (2.9 to 3.4 mV) of overdrive. The lock has no row on the
decision time, and signoff/pending lists it at the slow corner as well. The threshold is the node at the
deciding edge, so it is known to one walk step. It sits 3 to 19 mV above VTHR.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result (run C1)
   * - ss_cold_low_passives
     - threshold
     - decision_ns
     - at most 30 ns
     - 47.7 ns, missed (threshold 1068.9 mV, step 3.38 mV)
   * - ff_hot_low_supply
     - threshold
     - decision_ns
     - at most 30 ns
     - 29.7 ns, met (threshold 1053.2 mV, step 2.93 mV)
   * - tt_cold_high_supply
     - threshold
     - decision_ns
     - at most 30 ns
     - 39.3 ns, missed (threshold 1059.4 mV, step 3.09 mV)

follower and column_sink
~~~~~~~~~~~~~~~~~~~~~~~~

The read noise stays under its row at every crossing. It is highest at the fast, hot crossing, where
the high MIM makes the node 42.9 fF and kTC 85.0 e-. The readout terms are 46 to 48 e- everywhere.

With the single w=7 sink (run C1) the column sits only 23.8 mV above the sink's knee at the slow, cold
crossing with low passives, where the sink carries 1.51 uA, and the READ step reaches +1.02 mV at NODE
1.10 V at the fast, hot crossing, where it carries only 0.63 uA. The sink of ten copies that was tried
(run C2) holds both rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Run C1 (one w=7 sink, committed)
     - Run C2 (ten w=1 copies, tried)
   * - ss_cold_low_passives
     - noise at 85 C
     - read_noise_e
     - at most 120 e- rms
     - 91.7 e-, met (node 35.7 fF)
     - 91.2 e-, met (node 35.7 fF)
   * - ff_hot_low_supply
     - noise at 85 C
     - read_noise_e
     - at most 120 e- rms
     - 97.3 e-, met (node 42.9 fF)
     - 97.3 e-, met (node 42.9 fF)
   * - tt_cold_high_supply
     - noise at 85 C
     - read_noise_e
     - at most 120 e- rms
     - 93.8 e-, met (node 39.1 fF)
     - 93.7 e-, met (node 39.1 fF)
   * - ss_cold_low_passives
     - readout
     - readout_sink_margin_mv
     - at least 25 mV
     - 23.8 mV, missed (sink 1.51 uA)
     - 42.0 mV, met (sink 1.32 uA)
   * - ff_hot_low_supply
     - readout
     - readout_sink_margin_mv
     - at least 25 mV
     - 190.1 mV, met (sink 0.63 uA)
     - 188.1 mV, met (sink 0.72 uA)
   * - tt_cold_high_supply
     - readout
     - readout_sink_margin_mv
     - at least 25 mV
     - 89.4 mV, met (sink 1.09 uA)
     - 95.6 mV, met (sink 1.07 uA)
   * - ss_cold_low_passives
     - readout
     - readout_linearity_pct
     - at most 0.5 %
     - 0.31 %, met
     - 0.30 %, met
   * - ff_hot_low_supply
     - readout
     - readout_linearity_pct
     - at most 0.5 %
     - 0.22 %, met
     - 0.22 %, met
   * - tt_cold_high_supply
     - readout
     - readout_linearity_pct
     - at most 0.5 %
     - 0.28 %, met
     - 0.28 %, met
   * - ss_cold_low_passives
     - readout
     - read_step_mv at 1.10, 1.25, 1.40 V
     - -1 to +1 mV
     - -0.886, -0.543, -0.069 mV, met
     - -0.676, -0.323, +0.151 mV, met
   * - ff_hot_low_supply
     - readout
     - read_step_mv at 1.10, 1.25, 1.40 V
     - -1 to +1 mV
     - +1.020, +0.672, +0.845 mV, missed
     - +0.760, +0.522, +0.705 mV, met
   * - tt_cold_high_supply
     - readout
     - read_step_mv at 1.10, 1.25, 1.40 V
     - -1 to +1 mV
     - -0.059, +0.243, +0.676 mV, met
     - -0.029, +0.263, +0.696 mV, met

What was tried
--------------

The bias cell's reference current spreads only from 71 nA (ff, 85 C, high resistors) to 133 nA (ss,
-20 C, low resistors) over the crossings, and sits at 98 to 99 nA at the three lock corners. The spread
of the sink came from its mirror. A single w=7 device against the w=1 reference diode carried 8.7 times
the reference at ff and 11.4 times at ss, because the kit scales its corner shift of the threshold up at
narrow widths and the w=1 diode moved more than the sink. Commit ad45e91 made the sink ten w=1 l=4
copies of that diode, which carry ten times the reference at every corner, with the filter's charge
compensation at 0.29 of the sink's gate area (w=2.9). That leaves FILTER 0.11 to 0.26 mV low 1.5 us
after READ. A width of 2.75 um leaves it within 0.08 mV, but with it the power bench's calibration at
tt met a false solution of a latch in the simulator and gave no figure (see doc/failures.rst).

The READ step falls as the sink current rises, by 1.1 to 1.5 mV a microampere at the lock's corners
and at the cold crossing, and it comes out more positive at ff than at ss for the same current. The
narrower spread of the sink therefore brings both outer crossings inside the row at once, where scaling
the single device could only move the whole spread.

.. list-table:: Sink current from the readout bench at NODE 1.25 V
   :header-rows: 1

   * - Corner or crossing
     - One w=7 device (runs C1 and L1)
     - Ten w=1 copies (runs C2 and L2)
   * - tt
     - 0.989 uA
     - 0.986 uA
   * - slow
     - 1.121 uA
     - 0.970 uA
   * - fast
     - 0.877 uA
     - 1.002 uA
   * - ss_cold_low_passives
     - 1.510 uA
     - 1.317 uA
   * - ff_hot_low_supply
     - 0.630 uA
     - 0.719 uA
   * - tt_cold_high_supply
     - 1.092 uA
     - 1.070 uA

The locked rows that the sink touches still hold at the lock's corners with the ten copies, except the
estimate. Its frame at k = 40 that ends one clock after the last reset reads only about one clock of
residue, so a fraction of a millivolt at the column moves it by tens of percent of its bound. With the
ten copies it lies 25.4 % inside its bound at tt (38.1 % with the w=7 sink, same benches) and -24.7 % at
fast (38.0 %), and it stays out at slow (-277.6 %, the row's known miss). Every other frame lies 36 to
49 % inside. The sink therefore stays one w=7 device (commit 5140003), and the two readout misses at
the crossings are listed in signoff/pending.

.. list-table:: Lock's corners, tt / slow / fast
   :header-rows: 1

   * - Row
     - Limit
     - One w=7 device (run L1 for the readout rows, the README's whole run of commit 8f7b6ba for the others)
     - Ten w=1 copies (runs L2 to L5)
   * - readout_saturation
     - at least 25 mV
     - 106.2 / 50.9 / 169.9 mV
     - 116.4 / 68.8 / 167.3 mV
   * - readout_linearity
     - at most 0.5 %
     - 0.26 / 0.29 / 0.23 %
     - 0.26 / 0.28 / 0.23 %
   * - read_step, worst of 1.10, 1.25, 1.40 V
     - -1 to +1 mV
     - +0.406 / -0.363 / +0.687 mV (+0.309 mV the most positive at slow)
     - +0.416 / +0.469 / +0.497 mV (-0.193 mV the most negative)
   * - read_noise at 85 C
     - at most 120 e- rms
     - 93.9 / 102.0 / 86.7 e-
     - 93.7 / 101.4 / 86.9 e-
   * - startup
     - at most 5 us
     - 1.95 / 2.25 / 1.95 us
     - 1.95 / 2.25 / 1.95 us
   * - bias_stability
     - at least 45 degrees
     - 59.9 / 60.3 / 70.0 degrees
     - 59.9 / 60.3 / 70.0 degrees
   * - power, tt
     - at most 1.8 uW
     - 1.742 uW
     - 1.742 uW
   * - ripple
     - at most 2 mV
     - 0.74 / 0.88 / 1.21 mV
     - 0.76 / 0.89 / 0.94 mV
   * - estimate, least margin inside the bound
     - at least 0 %
     - 38.1 / not run / 38.0 % (run L6)
     - 25.4 / -277.6 / -24.7 %, missed at fast and slow (run L5)

What is left
------------

- The readout rows miss at two crossings with the committed sink: 23.8 mV above the knee at
  ss_cold_low_passives (at least 25 mV) and a READ step of +1.02 mV at ff_hot_low_supply (within 1 mV).
  The sink of ten copies mends both. It needs the estimate's one-clock frame brought back inside its
  bound at fast first. With the compensation at 2.75 um the estimate at fast gives 19.5 % (design run
  of the ten-copy sink in build/x275_estimate_fast), but the power bench then trips the simulator's
  false latch solution at tt, which must be cured first.

- The drawn comparator misses the plan's 30 ns decision time at the two cold crossings (47.7 and
  39.3 ns). The fix lies in the pixel core's wiring, and signoff/pending lists it.
- The threshold sigma (40 seeds) has not been run at any crossing.
- The simulator can accept a false solution of a latch (doc/failures.rst, power bench). A netlist change
  that does not touch a bench's path can still tip a long run into it, so a bench that gives no figure
  after such a change should be looked at before the circuit is blamed.
- The noise bench prints the follower current from a w=7 copy of the old sink (measurement only). A w=7
  device carries 8.7 to 11.4 times the reference where the sink now carries 10 times, so the printed
  current is off by up to 14 %. The noise figure does not use it, and the bench's range check (0.5 to
  2 uA) still passes.
