Design review
=============

The plan of the channel was reviewed before design by readers who had no part in it. Each finding
below was worked as a concrete failing case, and the plan carries its fix. The last column names the
bench, test or run of this project that covers the case, or says plainly that it comes with a later
part. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The photodiode junction leaks about 3 pA at 85 C and gmin adds about 1 pA, so the range with
       dark shot noise in its floor fell to 131.6 dB.
     - serious
     - The range is taken down to the read-noise floor. Dark current and its shot noise are separate
       terms of the model, and the estimate subtracts the measured dark current.
     - The channel benches subtract the dark current of a replica junction. The model carries dark
       current and its shot noise as separate terms; the model bench measures the junction's dark
       current and the IP's leakage onto NODE at every corner and prints dr_db (read-noise floor) and
       dark_limited_dr_db beside it. tests/test_model.py: the range function gives 135.0 dB for
       90,000 e- and 120 e- with 7,500 resets. The column_creep bench's node_leakage row holds the IP's
       own leakage within 50 fA at fast (thick-oxide reset switch).
   * - R2
     - The node integrates from the release, not from the deciding edge, so C dV/((tint - t_last) Tclk)
       left the bound at small residues (k = 10, one clock after the reset, slow corner: -9.5%).
     - serious
     - The estimate uses (tint - t_last - d') Tclk, with d' the release delay plus the lag of COL,
       measured at each corner.
     - estimate bench at every corner, k = 10 and 40, frames ending 1, k/2 and k-1 clocks after the
       last reset; tests/test_residue.py for the estimate and its bound.
   * - R3
     - Turning the column sink on takes about 0.4 fC from the node when the last reset came before
       READ, which moves a k = 40 frame out of its bound.
     - serious
     - The step is measured at each corner and kept under 1 mV.
     - estimate and frame benches, with frames whose last reset falls before and after READ rises. A
       PMOS overlap on NODE that READ swings to VRST gives back the charge of the follower's channel.
       The readout bench's read_step row measures what remains at 1.10, 1.25 and 1.40 V with the node
       held by its capacitance alone and the column where the reset level left it: -0.70 to +0.65 mV
       over the three corners. The benches measure
       what remains as charge (read_step_fc, from a calibration run with READ rising inside an
       interval), and the estimate subtracts it from every residue whose last reset came before READ.
   * - R4
     - Cap-high MIM and the preamplifier input in its on state put the node at 45 to 52 fF at the slow
       corner, so the read noise reached 122 to 135 e-.
     - serious
     - The node is 42 fF or less at the slow corner, with about 20 fF of MIM.
     - noise bench prints the node capacitance with the comparator idle at every corner. The
       compare-phase figure of 6.0 to 7.2 fF for the comparator input comes from its block bench.
   * - R5
     - Above 4 clocks a reset a 30 ms frame overflows a 13-bit counter, with no flag.
     - serious
     - n saturates at 8191, t_last stops with it, and an over-range flag is raised.
     - tests/logic: DEC every 1, 2, 3 and 4 clocks over 30,000 clocks.
   * - R6
     - A whole 30 ms frame on transistors takes at least 50 minutes for each photocurrent.
     - serious
     - The frame bench uses frames of at most 400 clocks; the model carries whole frames.
     - frame bench (frames of 14 to 50 clocks); each deck prints its simulated time. Whole 30 ms
       frames run through the model: `make model-frame` and the datasheet's curves.
   * - R7
     - With the switch open, the node's DC level is set by leakage and gmin, so the follower is off in
       a noise run.
     - moderate
     - kTC with the switch closed; readout terms with the node held at 0.95, 1.25 and 1.45 V.
     - noise bench, which prints the node level and the follower current and fails outside 0.5 to 2 uA.
   * - R8
     - At Qthr/(2.95 Tclk) the node reaches 0.91 V, below the planned 0.95 V floor.
     - moderate
     - Node range 0.90 to 1.45 V, with linear readout at the slow corner.
     - readout bench at every corner: a DC sweep from 0.90 to 1.45 V gives the gain (0.849 to 0.879 at
       slow), the linearity (0.29 % of span at slow) and the sink's margin above its knee (51 mV at
       slow), and fails if the sink leaves saturation; rows readout_saturation and readout_linearity.
   * - R9
     - Kit inverters on VDD leak 3 to 7 nA and the clock driver draws about 10 nA, which broke the
       power-down budget.
     - moderate
     - Bench drivers have their own source; only the channel's VDD pin is measured.
     - powerdown bench at the fast corner.
   * - R10
     - DEC can change about 1 ns after CLK rises, where the counter would sample it.
     - moderate
     - The counter registers DEC at the falling edge of CLK.
     - tests/logic, with DEC changing 1 ns after the rising edge; the flow bench's hold slack at the
       slow and fast corners after routing (flow_hold row).
   * - R11
     - Gating CLK with PD directly makes a runt phase when PD falls while CLK is high.
     - moderate
     - PD gates CLK through a latch that is transparent only while CLK is low.
     - startup and wakeup benches release PD with CLK high and with CLK low.
   * - R12
     - A decision that resolves after a fixed reset window is counted but does not reset the node.
     - moderate
     - The reset is started by the decision, and the window ends a fixed hold time after the
       comparator reports that it has resolved.
     - threshold bench prints the decision time, 18.6 to 23.6 ns over 40 seeds at the typical corner.
       At the slow corner, with the node walking 0.9 mV a clock, a design run of the threshold bench
       gives 31.5 ns since the pair's source is clamped between compares, over the plan's 30 ns; it
       stands in the pending list.

Cases of a second review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A decision on the closing edge tint would be counted although the residue was sampled before it,
       so tint - t_last would be -d' and the estimate negative.
     - serious
     - The frame closes with EN taken low at tint, so the decision at tint is a forced reset that the
       counter ignores, and tint - t_last stays k.
     - tests/logic (a decision at tint is not counted); estimate bench, a k = 10 frame that ends on a
       decision, at every corner.
   * - S2
     - The ripple row could pass on the schematic while the extracted core misses it.
     - serious
     - A configuration of kind analog for the drawn pixel core carries the ripple row on the extracted
       netlist.
     - signoff/pixel_core.toml: DRC, LVS and the ripple row on the extracted core at every corner; the
       channel configuration simulates the same extraction.
   * - S3
     - The READ step can push a node just above VTHR below it, which causes a false reset that no
       correction of the residue can undo.
     - serious
     - The step must stay under 1 mV at every corner, with no correction.
     - readout bench on the extracted core, row read_step, at 1.10, 1.25 and 1.40 V over the three
       corners. The estimate bench's k = 40 frame closed at 42 has READ rise half a clock before edge
       39, at which NODE lies about 5 mV above its trip point; its last reset must come at 40, not 39
       (t_last_k40_t42 in the estimate's figures), and its estimate is judged with the others.

Cases of the review of the second phase
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A whole CI run took 98 minutes on 8 cores against a limit of 120, with the drawn core, the model
       and the flow still to come.
     - serious
     - Benches simulate only what their rows need (see T8), and the DEC fault is caught by a short run.
     - CI wall time and the README's bench cost table, from the whole run named there.
   * - T2
     - The node was 31.9 fF at the typical corner, so Qthr was about 80,000 e-, not 100,000.
     - serious
     - The node MIM sets 38 to 40 fF at the typical corner on the extracted core, 46 fF or less at the
       slow one.
     - Rows node_capacitance and node_capacitance_slow of signoff/ricora.toml, from the noise bench on
       the extracted core.
   * - T3
     - Each compare takes charge from NODE beyond the ramp, and the first compare after a reset more,
       so Qthr calibrated at one current moves with k.
     - serious
     - Budget: the same at every clock of an interval within 0.1 mV, in the dark 1 pA or less.
     - compare_charge bench at every corner, rows compare_spread (0.1 mV) and clocked_dark (1 pA) of
       signoff/ricora.toml; the clamps now follow the integrate phase.
   * - T4
     - The dark current that the estimate subtracted came from gmin and integration error and differed
       between benches (1.13 pA in count, 3.3 pA in power at the typical corner).
     - moderate
     - The estimate subtracts a measurement that does not depend on the bench.
     - Every channel bench runs with gmin at 1e-15 (benches/lib/testbed.spice), and a copy of the
       photodiode's junction held at 1.25 V gives the dark current that each bench subtracts, the same
       in every bench at a corner (1.3 fA at slow and 15 fA at tt in design runs of the estimate
       bench). The column_creep bench measures the rest of what reaches NODE in the dark (rows
       column_creep and node_leakage).
   * - T5
     - The bias cell is a Vgs-over-R reference whose sense, drive and mirror devices close a feedback loop,
       and no row judged its stability.
     - serious
     - Locked row bias_stability, at least 45 degrees at every corner.
     - bias_loop bench at every corner: 59.9, 60.3 and 70.0 degrees at tt, slow and fast on the
       schematic; 58.5 to 64.2 degrees at the three crossings (doc/crossings.rst).
   * - T6
     - The follower held the column sink, its 300 kOhm filter and a 30 x 30 um MIM, which would have been
       drawn in every pixel.
     - moderate
     - column_sink is its own block, outside the core, and stays schematic.
     - LVS of the drawn core (signoff/pixel_core.toml), which holds no sink device.
   * - T7
     - Once the benches simulate the extracted core, a fault patched into a drawn block's schematic alone
       changes nothing simulated.
     - serious
     - The DEC fault patches the comparator and the layout script alike, and its build redraws the core.
     - The faults check of signoff/ricora.toml: the fault fails the decision_count row.
   * - T8
     - The first cost budget could not hold: count as built cost about 570 us a corner, the ripple row
       3,708 us in two configurations, threshold 1,920 us.
     - serious
     - One adaptive threshold-charge run (about 37 us), one readout calibration run, frames that share a
       run, a threshold walk from 45 mV above VTHR that stops at the decision, a 30-clock ripple frame,
       shorter start-up and wake-up runs, a 20-clock decision bench for the DEC fault, frame-bench frames
       that end a few clocks after their last reset. Still open: the estimate and frame runs exceed the
       12-minute cap and the whole run the 3.5 CPU-hours (signoff/pending, sign_off_cost).
     - The README's bench cost table and the CI wall time.
   * - T9
     - Read noise is judged at the slow corner and 85 C, where a 48 fF node gave 122 e-.
     - serious
     - Node 46 fF or less at the slow corner; follower, sink and sample noise 220 uV rms or less.
     - noise bench at every corner on the extracted core, and the node_capacitance_slow row.
   * - T10
     - The loop's nodes are inside bias_cell, so a deck can't insert a break, and a break anywhere but
       Xdrive's gate leaves the positive loop through the mirror closed.
     - serious
     - A command bench breaks Xdrive's gate in its own copy of the netlist and fails if the break did
       not take; a supply step cross-checks.
     - bias_loop bench: an inductor break with a dummy gate load and a double injection at the same gate,
       the lesser margin judged; overshoot of the bias current after a 50 mV step (7 to 12 %);
       tests/test_bias_loop.py for a missing cell or line, a loop still closed, positive feedback, no
       crossing, and known two-pole margins.
   * - T11
     - A compare charge of 0.1 mV at 40 fF is 4 pA of apparent current, 80 times the leakage budget, and
       nothing subtracted it.
     - serious
     - Clocked dark current of 1 pA or less at every corner, measured and subtracted.
     - compare_charge bench, row clocked_dark, with gmin at 1e-15. The estimate's readout table is
       taken with the comparator running, one compare a clock as in a frame, so each compare's charge is
       inside the table's charge at a level; what a frame at another current keeps of it is the clocked
       dark current times the share of its rate, under 0.07 pA.
