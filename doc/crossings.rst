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

``make crossings`` checks crossings/crossings.toml with ``signoff validate`` and runs every bench of the
table below at the three crossings, two simulations at once, into build/crossings. CI does not run this
configuration, and the locked file is untouched: crossings/crossings.toml defines the three crossings as
its corners and mirrors the locked rows with the same limits. A whole run takes about 20 CPU-minutes;
runs A and B below took 23 CPU-minutes together, 14 minutes on two cores.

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

Three things differ from the lock, and you should know them before you read the results:

- The threshold row of the lock is a sigma over 40 mismatch seeds. At three crossings that would cost about
  3.5 CPU-hours, so ``make crossings`` passes ``--samples 0``, which leaves that row out, and the threshold
  bench runs once without mismatch. Its decision time is judged against the plan's 30 ns budget. The walk
  moves the node by one step of 2.3 to 2.8 mV a clock, so the overdrive at the decision is up to one step,
  more than the budget's 1 mV: the row shows that the comparator decides, not its time at 1 mV.
- The threshold bench's slow walk was then set for a node near 31 fF and ended at 48 us. On the larger
  nodes of two crossings it had not reached VTHR by then and gave no figure (run A), so run B used a copy
  of the bench that walked to 80 us. The threshold bench now stops its fast approach 45 mV above VTHR
  and ends at the first decision, and ``make crossings`` runs it as it stands.
- The read-noise row states 85 C, so the noise bench runs at 85 C at every crossing, with the crossing's
  process, supply and passives.

Runs
----

Every figure below is from the schematic (transistor level, no layout), in ngspice 45 with the kit's
models, and names the run that made it. The runs came before the node capacitor, the comparator's clamps
and tail resistors, the column sink and the follower's compensation took their present sizes and before
the channel simulated the drawn core, so they must be run again; signoff/pending says so.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Configuration
   * - A
     - ``signoff sim crossings/crossings.toml startup wakeup threshold noise bias_loop -j 2 --samples 0 --out build/crossings``
     - crossings/crossings.toml of commit f8367e0, with the threshold bench still on benches/threshold.spice
       (48 us)
   * - B
     - ``signoff sim crossings/crossings.toml threshold -j 2 --samples 0 --out build/crossings_threshold``
     - crossings/crossings.toml of commit f8367e0 (threshold walk to 80 us)
   * - C
     - ``signoff sim crossings/crossings.toml readout -j 1 --out build/crossings_readout``
     - crossings/crossings.toml with the readout bench, on the sink of 1 uA (w=7) and the 1 um overlap, the
       column starting where the reset level left it

The column "At the lock's corners" gives the same figure at tt, slow and fast, from the whole sign-off run
in the README, or for bias_loop from ``signoff sim signoff/ricora.toml bias_loop --corner CORNER``.

bias_cell
---------

Start-up holds at every crossing. The slowest is the fast, hot crossing at 1.62 V, where the high
resistors give the least bias current; at 2.95 us it is still inside the plan's 3 us budget. The loop's
margin is least there too. The bias current moves with the resistors and the Vgs of the sense device,
from 76 to 153 nA at VBN over the crossings. Nothing in the bias cell was changed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
     - At the lock's corners (tt / slow / fast)
   * - ss_cold_low_passives
     - startup
     - settle_us
     - at most 5 us
     - 1.95 us, met (run A; bias 152.9 nA)
     - 1.95 / 2.25 / 1.95 us
   * - ff_hot_low_supply
     - startup
     - settle_us
     - at most 5 us
     - 2.95 us, met (run A; bias 75.8 nA)
     - 1.95 / 2.25 / 1.95 us
   * - tt_cold_high_supply
     - startup
     - settle_us
     - at most 5 us
     - 1.95 us, met (run A; bias 123.8 nA)
     - 1.95 / 2.25 / 1.95 us
   * - ss_cold_low_passives
     - bias_loop
     - phase_margin_deg
     - at least 45 degrees
     - 64.2 degrees at 1.96 MHz, met (run A; break 70.4, overshoot 10.4 %)
     - 59.9 / 60.3 / 70.0 degrees
   * - ff_hot_low_supply
     - bias_loop
     - phase_margin_deg
     - at least 45 degrees
     - 58.5 degrees at 1.03 MHz, met (run A; break 63.8, overshoot 11.5 %)
     - 59.9 / 60.3 / 70.0 degrees
   * - tt_cold_high_supply
     - bias_loop
     - phase_margin_deg
     - at least 45 degrees
     - 59.6 degrees at 1.93 MHz, met (run A; break 66.0, overshoot 10.8 %)
     - 59.9 / 60.3 / 70.0 degrees

phase_gen
---------

The first decision after power-down release comes in the same clock as at the lock's corners: one clock
with CLK high at the release, two with CLK low.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
     - At the lock's corners (tt / slow / fast)
   * - ss_cold_low_passives
     - wakeup
     - first_decision_clocks
     - at most 5 clocks (stretch)
     - 2 clocks, met (run A)
     - 2 / 2 / 2 clocks
   * - ff_hot_low_supply
     - wakeup
     - first_decision_clocks
     - at most 5 clocks (stretch)
     - 2 clocks, met (run A)
     - 2 / 2 / 2 clocks
   * - tt_cold_high_supply
     - wakeup
     - first_decision_clocks
     - at most 5 clocks (stretch)
     - 2 clocks, met (run A)
     - 2 / 2 / 2 clocks

comparator, reset_driver and pixel_node
---------------------------------------

The comparator decides at every crossing, and the reset driver resets the node at the decision. With the
48 us deck (run A) only the ss crossing gave a figure; the other two had no decision by the end of the
run, because the walk had not reached VTHR on nodes of 43.4 and 38.7 fF. The first decision came at
71 us and 50 us in run B. The threshold itself is the node at the deciding edge, so it is known to one
walk step; the 40-seed sigma of the locked row was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
     - At the lock's corners (tt / slow / fast)
   * - ss_cold_low_passives
     - threshold
     - decision_ns
     - at most 30 ns
     - 22.5 ns, met (run B; threshold 1061.9 mV, step 2.76 mV)
     - not in the lock; 31.5 ns at slow with a 0.9 mV walk (design run, signoff/pending)
   * - ff_hot_low_supply
     - threshold
     - decision_ns
     - at most 30 ns
     - 17.9 ns, met (run B; threshold 1047.4 mV, step 2.32 mV); no figure in run A
     - as above
   * - tt_cold_high_supply
     - threshold
     - decision_ns
     - at most 30 ns
     - 21.8 ns, met (run B; threshold 1055.5 mV, step 2.47 mV); no figure in run A
     - as above

follower and column_sink
------------------------

The read noise stays under its row at every crossing. It is highest at the fast, hot crossing, where the
high MIM makes the node 43.4 fF and kTC 85.6 e-; the readout terms are 48 to 51 e- everywhere.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
     - At the lock's corners (tt / slow / fast)
   * - ss_cold_low_passives
     - noise at 85 C
     - read_noise_e
     - at most 120 e- rms
     - 91.9 e-, met (run A; node 34.5 fF)
     - 84.3 / 93.0 / 76.6 e-
   * - ff_hot_low_supply
     - noise at 85 C
     - read_noise_e
     - at most 120 e- rms
     - 99.0 e-, met (run A; node 43.4 fF)
     - 84.3 / 93.0 / 76.6 e-
   * - tt_cold_high_supply
     - noise at 85 C
     - read_noise_e
     - at most 120 e- rms
     - 94.7 e-, met (run A; node 38.7 fF)
     - 84.3 / 93.0 / 76.6 e-

The readout bench (run C) holds the sink in saturation and the readout linear at every crossing, but at
the slow, cold crossing with low passives the bias cell's low resistors raise the sink to 1.51 uA, so the
column sits only 23.8 mV above the sink's knee at NODE 0.90 V, and the small node (about 35 fF) turns the
follower's larger channel charge into a READ step of -0.73 to -1.36 mV. At the fast, hot crossing with
1.62 V and high resistors the sink carries only 0.63 uA and the step reaches +0.95 mV. The READ step
follows the sink current, about 0.9 mV a microampere at the slow corner, and the overlap width only
shifts all levels and corners together, so the spread of 2.3 mV over the crossings can't be brought
inside 1 mV by width alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
     - At the lock's corners (tt / slow / fast)
   * - ss_cold_low_passives
     - readout
     - readout_sink_margin_mv
     - at least 25 mV
     - 23.8 mV, missed (run C; sink 1.51 uA, loss 0.74 % at NODE 0.90 V)
     - 106.2 / 50.9 / 169.9 mV
   * - ff_hot_low_supply
     - readout
     - readout_sink_margin_mv
     - at least 25 mV
     - 190.1 mV, met (run C; sink 0.63 uA)
     - 106.2 / 50.9 / 169.9 mV
   * - tt_cold_high_supply
     - readout
     - readout_sink_margin_mv
     - at least 25 mV
     - 89.4 mV, met (run C; sink 1.09 uA)
     - 106.2 / 50.9 / 169.9 mV
   * - ss_cold_low_passives
     - readout
     - readout_linearity_pct
     - at most 0.5 %
     - 0.31 %, met (run C)
     - 0.26 / 0.29 / 0.23 %
   * - ff_hot_low_supply
     - readout
     - readout_linearity_pct
     - at most 0.5 %
     - 0.22 %, met (run C)
     - 0.26 / 0.29 / 0.23 %
   * - tt_cold_high_supply
     - readout
     - readout_linearity_pct
     - at most 0.5 %
     - 0.28 %, met (run C)
     - 0.26 / 0.29 / 0.23 %
   * - ss_cold_low_passives
     - readout
     - read_step_mv
     - -1 to +1 mV
     - -1.355 mV, missed (run C; -1.355, -1.111, -0.727 mV at 1.10, 1.25, 1.40 V)
     - -0.478 / -0.703 / +0.647 mV
   * - ff_hot_low_supply
     - readout
     - read_step_mv
     - -1 to +1 mV
     - +0.947 mV, met (run C; +0.947, +0.409, +0.431 mV)
     - -0.478 / -0.703 / +0.647 mV
   * - tt_cold_high_supply
     - readout
     - read_step_mv
     - -1 to +1 mV
     - -0.419 mV, met (run C; -0.419, -0.216, +0.126 mV)
     - -0.478 / -0.703 / +0.647 mV

What is left
------------

- The sink's current follows the bias cell's resistors, from 0.63 to 1.51 uA over the crossings. A VBR
  share that depends less on the resistor corner would bring back the sink's margin and the READ step at
  the slow, cold crossing with low passives; both stand in signoff/pending with their figures.

- The threshold sigma (40 seeds) has not been run at any crossing.
- The locked threshold bench still ends at 48 us. At tt_cold_high_supply, with a 38.7 fF node, its first
  decision came at 50 us, so on the node of about 39 fF at the typical corner its walk may end before
  VTHR too. The bench belongs to the comparator; its owner should lengthen the walk or steepen it.
- The README's node and noise figures at the lock's corners come from an earlier node capacitor; the
  comparison column uses them as printed there.

Bin edges at k = 4
------------------

The count rows expect n = floor(200/ceil(Qthr/(I Tclk))) resets in 200 clocks. Each interval integrates
only from the release of the reset switch, which comes a dead time d' after the deciding edge, so the
channel needs one clock more than the formula wherever I (k - d') Tclk falls short of Qthr. At the lower
edge of the k = 4 bin that is 5 clocks a reset in place of 4, and n = 40 in place of 50. The same shift
moves the upper edge past the formula's: just above Qthr/(3 Tclk), where the formula gives 3 clocks, the
channel still takes 4. This section tells you how far into the bin the count holds within 1 count at the
lock's three corners.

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
     - edge_position (within half of edge_step, 0.00625), the dead time that the edge implies, the release
       delay of each interval, and a line for each probe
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

Two intervals that agree do not prove that a current is steady. At slow, the probe at 0.06 took 4 clocks
twice, but the 200-clock frame there alternated and missed (run U), so a further frame at 0.08 was run
(run V). Only the frames show where the count holds.

Runs
~~~~

Every figure below is from the extracted core (pixel_core with parasitics = "c", the other blocks
schematic), in build/bin_edges. The CPU times are those of scripts/cost_table.py.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - CPU time
   * - S
     - ``make bin-edges``, its searches, into build/bin_edges/scan
     - 139a2a2
     - 26 minutes, six runs of 3.5 to 5.4 minutes (84 to 103 us simulated)
   * - T
     - the tt frames of the same ``make bin-edges``, into build/bin_edges/frames_tt
     - 139a2a2
     - 20 minutes, two runs of 243 us
   * - U
     - ``make -j 2 bin-edges-frames-slow bin-edges-frames-fast``, into build/bin_edges/frames_slow and
       frames_fast
     - 3ccb395
     - 27 minutes, two runs of 246 and 242 us
   * - V
     - ``signoff sim crossings/bin_edges.toml bin_edges --corner slow --at position=0.08 --out
       build/bin_edges/frames_slow_0.08``
     - 3ccb395
     - 13 minutes, one run of 246 us
   * - table
     - ``make bin-edges-table``
     - 48131d5
     - under a second

The benches and the configuration are the same in the three commits. Commit 3ccb395 places the frames
beyond the last probe whose intervals agree instead of beyond the bisection's bracket, which gives the
same positions at tt and moves the fast frame from 0.03 to 0.04. The whole sweep took 86 CPU-minutes. The
frame runs took 10 to 14 minutes each, over the plan's 12 minutes a run at slow and fast, because each
simulates 200 clocks after the threshold charge, as the count bench does.

Results
~~~~~~~

The tables below give, for each corner, the probes of both searches and the 200-clock frames in order of
position. A probe gives the clocks of its two intervals against the formula's clocks a reset; a frame
gives n against the formula's n. Between the probes that take 5 (or 3) clocks twice and those that take
4 twice, the intervals can alternate: a decision with little overdrive is slower, so its release comes
later (at tt 0.066 to 0.069 clocks against 0.061 to 0.062 after a large overdrive) and the next interval
takes the longer count.

.. list-table:: tt, runs S and T
   :header-rows: 1

   * - Position
     - Clocks a reset
     - Formula's clocks
     - n
     - Formula's n
     - Error
   * - -0.04
     - 5, 5 (probe)
     - 5
     -
     -
     -
   * - 0.01
     - 5, 5 (probe)
     - 4
     -
     -
     -
   * - 0.02
     - 4.975 (frame, t_last/n)
     - 4
     - 40
     - 50
     - 10, missed
   * - 0.0225
     - 5, 5 (probe)
     - 4
     -
     -
     -
   * - 0.02875
     - 4, 5 (probe)
     - 4
     -
     -
     -
   * - 0.035
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 0.04
     - 4.000 (frame, t_last/n)
     - 4
     - 50
     - 50
     - 0, met
   * - 0.06
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 0.16
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 1
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.025
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.0375
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.04375
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.05
     - 4, 3 (probe)
     - 3
     -
     -
     -
   * - 1.1
     - 3, 3 (probe)
     - 3
     -
     -
     -
   * - 1.2
     - 3, 3 (probe)
     - 3
     -
     -
     -

.. list-table:: slow, runs S, U and V
   :header-rows: 1

   * - Position
     - Clocks a reset
     - Formula's clocks
     - n
     - Formula's n
     - Error
   * - -0.04
     - 5, 5 (probe)
     - 5
     -
     -
     -
   * - 0.01
     - 5, 5 (probe)
     - 4
     -
     -
     -
   * - 0.035
     - 5, 5 (probe)
     - 4
     -
     -
     -
   * - 0.0475
     - 4, 5 (probe)
     - 4
     -
     -
     -
   * - 0.05375
     - 4, 5 (probe)
     - 4
     -
     -
     -
   * - 0.06
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 0.06
     - 4.304 (frame, t_last/n)
     - 4
     - 46
     - 50
     - 4, missed
   * - 0.08
     - 4.000 (frame, t_last/n)
     - 4
     - 50
     - 50
     - 0, met
   * - 0.16
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 1
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.1
     - 3, 4 (probe)
     - 3
     -
     -
     -
   * - 1.10625
     - 3, 3 (probe)
     - 3
     -
     -
     -
   * - 1.1125
     - 3, 3 (probe)
     - 3
     -
     -
     -
   * - 1.125
     - 3, 3 (probe)
     - 3
     -
     -
     -
   * - 1.15
     - 3, 3 (probe)
     - 3
     -
     -
     -
   * - 1.2
     - 3, 3 (probe)
     - 3
     -
     -
     -

.. list-table:: fast, runs S and U
   :header-rows: 1

   * - Position
     - Clocks a reset
     - Formula's clocks
     - n
     - Formula's n
     - Error
   * - -0.04
     - 5, 5 (probe)
     - 5
     -
     -
     -
   * - 0.01
     - 5, 5 (probe)
     - 4
     -
     -
     -
   * - 0.01625
     - 5, 5 (probe)
     - 4
     -
     -
     -
   * - 0.0225
     - 5, 4 (probe)
     - 4
     -
     -
     -
   * - 0.035
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 0.04
     - 4.000 (frame, t_last/n)
     - 4
     - 50
     - 50
     - 0, met
   * - 0.06
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 0.16
     - 4, 4 (probe)
     - 4
     -
     -
     -
   * - 1
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.025
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.0375
     - 4, 4 (probe)
     - 3
     -
     -
     -
   * - 1.04375
     - 3, 4 (probe)
     - 3
     -
     -
     -
   * - 1.05
     - 3, 3 (probe)
     - 3
     -
     -
     -
   * - 1.1
     - 3, 3 (probe)
     - 3
     -
     -
     -
   * - 1.2
     - 3, 3 (probe)
     - 3
     -
     -
     -

The edges and the dead time that puts each where it was found, 4 - 1/(1/4 + p/12) at the lower edge and
3 - 1/(1/4 + p/12) at the upper, are summed up below. The bisection's edge is the mid-point of its last
bracket, within 0.003 of the bin. The column "Count within 1 count from" is the lowest frame that held,
with the frame below it that missed.

.. list-table:: Edges of the k = 4 bin (runs S, T, U and V)
   :header-rows: 1

   * - Corner
     - Qthr
     - Lower edge, bisection
     - d' there
     - Count within 1 count from
     - Upper edge, bisection
     - d' there
     - Release delay of the probes
   * - tt
     - 15.21 fC
     - 0.032
     - 0.042 clocks
     - 0.04 (0.02 missed by 10)
     - 1.047
     - 0.035 clocks
     - 0.061 to 0.069 clocks
   * - slow
     - 17.28 fC
     - 0.057
     - 0.074 clocks
     - 0.08 (0.06 missed by 4)
     - 1.103
     - 0.075 clocks
     - 0.089 to 0.109 clocks
   * - fast
     - 13.31 fC
     - 0.019
     - 0.026 clocks
     - 0.04 (no frame below it; the probe at 0.016 took 5 clocks twice)
     - 1.047
     - 0.035 clocks
     - 0.048 to 0.052 clocks

Within the k = 4 bin the count therefore holds within 1 count from 0.04 of the bin at tt and fast and
from 0.08 at slow, up to the formula's upper edge at 1, where every corner still takes 4 clocks a reset.
Below those positions it misses by up to 10 counts. At slow the frames place the edge of a whole frame
between 0.06 and 0.08, a d' of 0.078 to 0.104 clocks, above the bisection's 0.074: over 200 clocks some
releases come later than in the probes' few intervals. The upper edge moves the other way, into the
k = 3 bin, whose lowest 2.3 % (tt and fast) and 5.2 % (slow) take 4 clocks where the formula gives 3. No
frame was run there.

The dead time that moves the edges is 0.015 to 0.03 clocks less than the release delay measured in the
same probes. The difference is most likely the time the preamplifier still integrates NODE after the
edge: the frame's full current charges the node during that aperture, while the threshold charge, found
with a slow current at the crossing, hardly includes it. This was not measured separately. The lag of
COL, the other part of the estimate's d', does not move the count's edges and was not measured here. The
release delay itself, 61 to 69 ns at tt and 89 to 109 ns at slow, is longer than the plan's 60 ns (d of
0.06 or less); doc/failures.rst lists it.
