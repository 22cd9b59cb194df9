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
     - decision_time (the budget of the decision time)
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
  runs once without mismatch. Its decision time is judged against the 30 ns budget of the decision
  time. The walk moves the node by one step of 2.9 to 3.4 mV a clock, so the overdrive at the decision is
  up to one step, more than the budget's 1 mV.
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

Results on the committed core
-----------------------------

Run D2 is ``make crossings`` on commit 0c32032: the thick-oxide reset switch in its own n-well, and the
sink's READ drain switch at w = 2 (was 1), into build/crossings. Every figure is from the extracted
core; the sink, phase generator and bias cell are schematics.

.. list-table:: Run D2
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_low_passives
     - ff_hot_low_supply
     - tt_cold_high_supply
   * - startup
     - at most 5 us
     - 1.95
     - 2.95
     - 1.95
   * - bias_stability
     - at least 45 degrees
     - 64.23
     - 58.54
     - 59.63
   * - wakeup
     - at most 5 clocks
     - 2
     - 2
     - 2
   * - decision_time (walk of one step)
     - at most 30 ns
     - **34.62**
     - 23.71
     - **31.67**
   * - read_noise, 85 C
     - at most 120 e-
     - 92.3
     - 98.0
     - 94.5
   * - readout_saturation
     - at least 25 mV
     - 28.8
     - 190.0
     - 89.4
   * - readout_linearity
     - at most 0.5 %
     - 0.30
     - 0.22
     - 0.28
   * - read_step
     - -1 to +1 mV
     - **-1.25**
     - 0.90
     - -0.40

The wider drain switch gives the column 5 mV more of the sink's headroom at 1.5 uA, and the column
margin is met at every crossing (it was 23.8 mV in run D1). The drain switch is on the column side, so
the READ step on NODE stays as it was: it still misses at the slow, cold crossing with low passives, where
the sink's larger current forms a larger follower channel. The decision time still misses at both cold
crossings. Both stand in signoff/pending under crossings.

The earlier run D1, on the layout of commit 3c92930 with the thin-oxide switch and the w = 1 drain switch:

Run D1 was ``make crossings`` on the channel then committed: the pixel core as redrawn with its shorter
comparator wiring (layout of commit 3c92930), the sink as one w=7 device, every channel bench with gmin
at 1e-15, into build/crossings. Every figure is from the extracted core; the sink, phase generator and
bias cell are schematics.

.. list-table:: Run D1
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_low_passives
     - ff_hot_low_supply
     - tt_cold_high_supply
   * - startup
     - at most 5 us
     - 1.95
     - 2.95
     - 1.95
   * - bias_stability
     - at least 45 degrees
     - 64.23
     - 58.54
     - 59.63
   * - wakeup
     - at most 5 clocks
     - 2
     - 2
     - 2
   * - decision_time (walk of one step)
     - at most 30 ns
     - **34.64**
     - 23.94
     - **31.24**
   * - read_noise, 85 C
     - at most 120 e-
     - 91.2
     - 96.9
     - 93.4
   * - readout_saturation
     - at least 25 mV
     - **23.8**
     - 190.1
     - 89.4
   * - readout_linearity
     - at most 0.5 %
     - 0.31
     - 0.22
     - 0.28
   * - read_step
     - -1 to +1 mV
     - **-1.27**
     - 0.87
     - -0.40

In run D1 three rows missed at the crossings. The decision time
missed at both cold crossings; it missed at the lock's slow corner too (decision_time row), and the
faster tail that met it there gave a false reset under the supply ripple (doc/failures.rst). The column
margin and the READ step missed at the slow, cold crossing with low passives, where the low resistors raise
the sink to about 1.5 uA; the one remedy tried, a sink of ten reference copies, is described below.
The sections that follow are the record of the earlier runs C1 and C2, on the layout before the
comparator was placed again.

Results
-------

The committed channel (run C1, the sink as one w=7 device) misses three rows at the crossings: the
column's margin above the sink's knee at the slow, cold crossing with low passives, the READ step at the
fast, hot crossing at 1.62 V, and the 30 ns budget of the decision time at the two cold crossings. A sink
of ten copies of its reference diode (run C2) mends both readout rows, but it moves the estimate row at
the lock's fast corner out of its bound, so it was not kept (see What was tried). Every other row is met
at the three crossings.

bias_cell
~~~~~~~~~

Start-up holds at every crossing. The slowest is the fast, hot crossing at 1.62 V, where the high
resistors give the least bias current, and at 2.95 us it is still inside the 3 us budget of bias
settling. The loop's margin is least there too. The bias cell was not changed, and runs C1 and C2 give
the same figures.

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
the 30 ns budget of the decision time, with one walk step (2.9 to 3.4 mV) of overdrive. The lock has no
row on the decision time, and signoff/pending lists it at the slow corner as well. The threshold is the
node at the deciding edge, so it is known to one walk step. It sits 3 to 19 mV above VTHR.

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

- The drawn comparator misses the 30 ns budget of the decision time at the two cold crossings (47.7 and
  39.3 ns). The fix lies in the pixel core's wiring, and signoff/pending lists it.
- The threshold sigma (40 seeds) has not been run at any crossing.
- The simulator can accept a false solution of a latch (doc/failures.rst, power bench). A netlist change
  that does not touch a bench's path can still tip a long run into it, so a bench that gives no figure
  after such a change should be looked at before the circuit is blamed.

Bin edges at k = 4
------------------

The count rows expect n = floor(200/ceil(Qthr/(I Tclk))) resets in 200 clocks. After a decision the node
starts its next interval only when the reset switch releases, a release delay d after the deciding edge.
The comparator takes the node's level up to a short time after its edge (its aperture), so an interval
integrates for k - d_c clocks, where the counts' dead time d_c is the release delay less the aperture.
The channel therefore needs one clock more than the formula wherever Qthr/(I Tclk) lies between k - d_c
and k. In that band under the lower edge of the k = 4 bin an interval takes 5 clocks in place of 4, and n
falls short of the formula by up to n/(k + 1), 10 counts in 200 clocks (40 in place of 50). The same
shift moves the upper edge past the formula's. Just above Qthr/(3 Tclk), where the formula gives 3
clocks, the channel still takes 4. This section tells you how wide the band is at the lock's three
corners and where a 200-clock frame holds within 1 count.

Every measured figure here comes from run W, on the present drawn core. An earlier sweep (runs S to V)
ran on an older core and is superseded.

A position p in the bin places the photocurrent (photodiode and junction together) at
I = (Qthr/Tclk) (1/4 + p/12), so p = 0 is Qthr/(4 Tclk) and p = 1 is Qthr/(3 Tclk). Every run measures Qthr
at its corner first, with benches/lib/threshold_charge.control as the count bench does. The count row
count_k4 runs at 3.5 clocks a reset, p = 0.43.

Running the sweep
~~~~~~~~~~~~~~~~~

``make bin-edges`` runs crossings/bin_edges.toml, which holds the lock's three corners and simulates the
extracted pixel core as signoff/ricora.toml does. CI does not run it. It has two benches:

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - bin_scan (benches/bin_scan.spice)
     - After Qthr, halves a range of 0.2 of the bin five times around ``centre``. Each probe holds its
       current for two intervals that start at a self-reset, without a new frame, and judges the second,
       because the first follows a release set by the previous probe's decision.
     - edge_position (within half of edge_step, 0.00625), the dead time that the edge implies (d_c at the
       lower edge), the release delay of each interval, and a line for each probe
   * - bin_edges (benches/bin_edges.spice)
     - After Qthr, one frame of ``clocks`` clocks (200) at ``position``, as count.spice runs it.
     - n, n_formula, n_error, t_last and clocks_per_reset (t_last/n)

The target first runs bin_scan with centre 0.06 and 1.1 at each corner. It then runs 200-clock frames on
the 0.01 grid just beyond the last probe on either side of the lower edge whose two intervals agree (both
at tt, the inside one at slow and fast), and prints the table with scripts/bin_edges.py into
build/bin_edges/table.md, from every frames_* folder there. Two simulations run at once. You can run a
step alone with ``make bin-edges-scan``, ``make bin-edges-frames-tt`` (or ``-slow``, ``-fast``) and
``make bin-edges-table``, and a further frame with, for example,
``signoff sim crossings/bin_edges.toml bin_edges --corner slow --at position=0.08 --out
build/bin_edges/frames_slow_0.08``.

Two intervals that agree do not prove that a current is steady. At tt in run W the probes at 0.02875 and
0.035 took 4 clocks twice, but the 200-clock frame at 0.03 between them missed by 3 counts. Only the
frames show where the count holds.

Runs
~~~~

Run W is ``make bin-edges`` on commit 9f0c61b, the present drawn core with the thick-oxide reset switch
and the comparator as it stands. Every figure below is from run W, on the extracted pixel core
(pixel_core with parasitics = "c") with the other blocks schematic, in build/bin_edges. The benches,
circuits, layout script, configuration and scripts that it reads are the same in the commits that landed
while it ran. The CPU times are those of scripts/cost_table.py, with one ngspice thread a run and two
runs at once.

.. list-table:: Run W
   :header-rows: 1

   * - Step
     - Make target and folder
     - CPU time
   * - Searches
     - ``bin-edges-scan``, into build/bin_edges/scan
     - 11.2 minutes, six runs of 1.6 to 2.1 minutes (83 to 107 us simulated)
   * - tt frames at 0.02 and 0.03
     - ``bin-edges-frames-tt``, into build/bin_edges/frames_tt
     - 9.9 minutes, two runs of 5.0 minutes (245 us each)
   * - slow frame at 0.05, fast frame at 0.04
     - ``bin-edges-frames-slow`` and ``bin-edges-frames-fast``, into build/bin_edges/frames_slow and
       frames_fast
     - 10.0 minutes, runs of 5.3 and 4.7 minutes (253 and 242 us)
   * - Table
     - ``bin-edges-table``, into build/bin_edges/table.md
     - under a second

Run W took 31 CPU-minutes in all and about 16 minutes on two cores. Every run stayed inside the budget of
12 minutes a run.

Results
~~~~~~~

The tables below give, for each corner, the probes of both searches and the 200-clock frames in order of
position. A probe gives the clocks of its two intervals in order, against the formula's clocks a reset,
and the release delays that start them. A frame gives n against the formula's n. Between the probes that
take 5 (or 3) clocks twice and those that take 4 twice, the intervals can alternate. A decision with
little overdrive is slower, so its release comes later and the next interval takes the longer count. At
tt the decision that closes a 4-clock interval just inside the lower edge releases 0.056 clocks after
its edge, against 0.052 after a 5-clock interval. At p = 1 the current sits on the formula's own edge,
so the formula's clocks there (4 at tt and fast, 3 at slow) are a matter of rounding.

.. list-table:: tt, run W (extracted core)
   :header-rows: 1

   * - Position
     - Clocks a reset
     - Formula's clocks
     - Release delays (clocks)
     - n
     - Formula's n
     - Error
   * - -0.04
     - 5, 5 (probe)
     - 5
     - 0.0564, 0.0517
     -
     -
     -
   * - 0.01
     - 5, 5 (probe)
     - 4
     - 0.0554, 0.0516
     -
     -
     -
   * - 0.02
     - 4.975 (frame, t_last/n)
     - 4
     -
     - 40
     - 50
     - 10, missed
   * - 0.0225
     - 5, 5 (probe)
     - 4
     - 0.0561, 0.0515
     -
     -
     -
   * - 0.02875
     - 4, 4 (probe)
     - 4
     - 0.0515, 0.0561
     -
     -
     -
   * - 0.03
     - 4.255 (frame, t_last/n)
     - 4
     -
     - 47
     - 50
     - 3, missed
   * - 0.035
     - 4, 4 (probe)
     - 4
     - 0.0515, 0.0559
     -
     -
     -
   * - 0.06
     - 4, 4 (probe)
     - 4
     - 0.0543, 0.0554
     -
     -
     -
   * - 0.16
     - 4, 4 (probe)
     - 4
     - 0.0517, 0.0542
     -
     -
     -
   * - 1
     - 4, 4 (probe)
     - 4
     - 0.0564, 0.0513
     -
     -
     -
   * - 1.05
     - 3, 4 (probe)
     - 3
     - 0.0553, 0.0565
     -
     -
     -
   * - 1.05625
     - 3, 3 (probe)
     - 3
     - 0.0559, 0.0561
     -
     -
     -
   * - 1.0625
     - 3, 3 (probe)
     - 3
     - 0.0557, 0.0559
     -
     -
     -
   * - 1.075
     - 3, 3 (probe)
     - 3
     - 0.0512, 0.0556
     -
     -
     -
   * - 1.1
     - 3, 3 (probe)
     - 3
     - 0.0544, 0.0553
     -
     -
     -
   * - 1.2
     - 3, 3 (probe)
     - 3
     - 0.0513, 0.0544
     -
     -
     -

.. list-table:: slow, run W (extracted core)
   :header-rows: 1

   * - Position
     - Clocks a reset
     - Formula's clocks
     - Release delays (clocks)
     - n
     - Formula's n
     - Error
   * - -0.04
     - 5, 5 (probe)
     - 5
     - 0.0818, 0.0734
     -
     -
     -
   * - 0.01
     - 5, 5 (probe)
     - 4
     - 0.0801, 0.0733
     -
     -
     -
   * - 0.035
     - 4, 5 (probe)
     - 4
     - 0.0732, 0.0813
     -
     -
     -
   * - 0.04125
     - 4, 4 (probe)
     - 4
     - 0.0807, 0.0816
     -
     -
     -
   * - 0.0475
     - 4, 4 (probe)
     - 4
     - 0.0732, 0.0803
     -
     -
     -
   * - 0.05
     - 4.000 (frame, t_last/n)
     - 4
     -
     - 50
     - 50
     - 0, met
   * - 0.06
     - 4, 4 (probe)
     - 4
     - 0.0779, 0.0800
     -
     -
     -
   * - 0.16
     - 4, 4 (probe)
     - 4
     - 0.0734, 0.0778
     -
     -
     -
   * - 1
     - 4, 4 (probe)
     - 3
     - 0.0818, 0.0729
     -
     -
     -
   * - 1.05
     - 4, 4 (probe)
     - 3
     - 0.0800, 0.0728
     -
     -
     -
   * - 1.05625
     - 4, 3 (probe)
     - 3
     - 0.0809, 0.0728
     -
     -
     -
   * - 1.0625
     - 4, 3 (probe)
     - 3
     - 0.0809, 0.0728
     -
     -
     -
   * - 1.075
     - 3, 3 (probe)
     - 3
     - 0.0728, 0.0803
     -
     -
     -
   * - 1.1
     - 3, 3 (probe)
     - 3
     - 0.0782, 0.0799
     -
     -
     -
   * - 1.2
     - 3, 3 (probe)
     - 3
     - 0.0729, 0.0781
     -
     -
     -

.. list-table:: fast, run W (extracted core)
   :header-rows: 1

   * - Position
     - Clocks a reset
     - Formula's clocks
     - Release delays (clocks)
     - n
     - Formula's n
     - Error
   * - -0.04
     - 5, 5 (probe)
     - 5
     - 0.0449, 0.0426
     -
     -
     -
   * - 0.01
     - 5, 5 (probe)
     - 4
     - 0.0444, 0.0425
     -
     -
     -
   * - 0.01625
     - 5, 5 (probe)
     - 4
     - 0.0454, 0.0425
     -
     -
     -
   * - 0.0225
     - 5, 4 (probe)
     - 4
     - 0.0447, 0.0425
     -
     -
     -
   * - 0.035
     - 4, 4 (probe)
     - 4
     - 0.0425, 0.0446
     -
     -
     -
   * - 0.04
     - 4.000 (frame, t_last/n)
     - 4
     -
     - 50
     - 50
     - 0, met
   * - 0.06
     - 4, 4 (probe)
     - 4
     - 0.0440, 0.0444
     -
     -
     -
   * - 0.16
     - 4, 4 (probe)
     - 4
     - 0.0426, 0.0440
     -
     -
     -
   * - 1
     - 4, 4 (probe)
     - 4
     - 0.0449, 0.0423
     -
     -
     -
   * - 1.025
     - 4, 4 (probe)
     - 3
     - 0.0448, 0.0423
     -
     -
     -
   * - 1.0375
     - 4, 4 (probe)
     - 3
     - 0.0423, 0.0423
     -
     -
     -
   * - 1.04375
     - 3, 4 (probe)
     - 3
     - 0.0423, 0.0449
     -
     -
     -
   * - 1.05
     - 3, 3 (probe)
     - 3
     - 0.0444, 0.0448
     -
     -
     -
   * - 1.1
     - 3, 3 (probe)
     - 3
     - 0.0440, 0.0444
     -
     -
     -
   * - 1.2
     - 3, 3 (probe)
     - 3
     - 0.0423, 0.0440
     -
     -
     -

The edges and the dead time that puts each where it was found, 4 - 1/(1/4 + p/12) at the lower edge and
3 - 1/(1/4 + p/12) at the upper, are summed up below. The bisection's edge is the mid-point of its last
bracket, within 0.003 of the bin, and the dead time at the lower edge is d_c. The steady probes are the
last below the edge and the first above it whose two intervals agree.

.. list-table:: Edges of the k = 4 bin (run W, extracted core)
   :header-rows: 1

   * - Corner
     - Qthr
     - Lower edge
     - d_c
     - Steady probes either side
     - Upper edge
     - Dead time there
     - Steady probes either side
     - Release delay of the probes
   * - tt
     - 16.08 fC
     - 0.0256
     - 0.0339 clocks
     - 0.0225 and 0.02875
     - 1.0531
     - 0.0393 clocks
     - 1 and 1.05625
     - 0.051 to 0.057 clocks
   * - slow
     - 18.24 fC
     - 0.0381
     - 0.0502 clocks
     - 0.01 and 0.04125
     - 1.0531
     - 0.0393 clocks
     - 1.05 and 1.075
     - 0.073 to 0.082 clocks
   * - fast
     - 14.03 fC
     - 0.0194
     - 0.0257 clocks
     - 0.01625 and 0.035
     - 1.0469
     - 0.0347 clocks
     - 1.0375 and 1.05
     - 0.042 to 0.045 clocks

At each corner the band in which n leaves the formula runs from the formula's lower edge (p = 0) up to
the lower edge that the probes found, where Qthr/(I Tclk) runs from 4 - d_c to 4. Inside it n falls short
by up to n/(k + 1), 10 counts in 200 clocks, where every interval takes 5 clocks, and by less near the
top of the band, where the intervals alternate.

.. list-table:: The band under the lower edge (run W, extracted core)
   :header-rows: 1

   * - Corner
     - Width in positions of the bin
     - Width as a dead time
     - Frames in the band
     - Frames inside the bin
   * - tt
     - 0 to 0.0256
     - 0.0339 clocks (Qthr/(I Tclk) from 3.966 to 4)
     - 0.02: n = 40 against 50, error 10
     - 0.03: n = 47 against 50, error 3, missed. No frame further into the bin.
   * - slow
     - 0 to 0.0381
     - 0.0502 clocks (3.950 to 4)
     - none run
     - 0.05: n = 50 against 50, error 0
   * - fast
     - 0 to 0.0194
     - 0.0257 clocks (3.974 to 4)
     - none run
     - 0.04: n = 50 against 50, error 0

At slow and fast the frames just inside the bin, at 0.05 and 0.04, confirm the count with an error of 0,
and the probes take 4 clocks twice from there up to the formula's upper edge at 1. No frame in the band
was run at those corners, so there the shortfall inside the band is the bound of 10 counts, not a
measured figure.

At tt the count is not confirmed inside the bin in run W. The frame at 0.02 lies in the band and gave 40
against 50, the full 10 counts. The frame at 0.03, placed just inside the bin above the probe at 0.02875
that took 4 clocks twice, still gave 47 against 50 (4.255 clocks a reset), a miss of 3 counts. At 0.03 an
interval keeps to 4 clocks while its dead time stays under 0.0396 clocks, so over 200 clocks some
intervals at tt saw more than that, against the d_c of 0.0339 that the probes give. No frame further into
the bin was run at tt, so run W does not show from which position a whole frame at tt holds within 1
count.

The upper edge moves the other way, into the k = 3 bin, which spans p from 1 to 3. Its lowest 2.7 % (tt
and slow) and 2.3 % (fast) take 4 clocks where the formula gives 3. At slow the probes alternate up to
1.0625 and take 3 clocks twice only from 1.075. No frame was run at the upper edge in run W.

The band is narrower than the release delay d would make it. In the lower search d averages 0.0538
clocks at tt, 0.0782 at slow and 0.0433 at fast, while d_c is 0.0339, 0.0502 and 0.0257 clocks. The
counts see d_c, the release less the time after the edge at which the comparator still takes the node's
level. That aperture is the difference, 0.020 clocks at tt, 0.028 at slow and 0.018 at fast. Run W does
not measure the aperture on its own. The model bench now measures d_c itself at each corner with edge
probes at this edge, and the model counts with it. The lag of COL, the other part of the estimate's d',
does not move the count's edges and was not measured here.

The release delay itself, 51 to 57 ns at tt, 73 to 82 ns at slow and 42 to 45 ns at fast in the probes of
run W (1 us clock), is within the 60 ns budget of the release (d of 0.06 or less) at tt and fast. At slow
it is over that budget, and signoff/pending carries it with the decision time.
