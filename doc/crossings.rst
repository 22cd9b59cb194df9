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
