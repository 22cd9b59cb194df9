Design review
=============

The channel's design was reviewed before each phase of work by readers who had no part in it. Each
finding below was worked as a concrete failing case, and the design carries its fix or the reason for
none. The last column names the bench, test or run of this project that covers the case, or says
plainly that it comes with later work. No limit of the specification was eased.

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
     - At Qthr/(2.95 Tclk) the node reaches 0.91 V, below the 0.95 V floor first set.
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
       gives 31.5 ns since the pair's source is clamped between compares, over the 30 ns budget; it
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

Cases of the review of the drawn channel
----------------------------------------

The landed channel (drawn core, model, flow and datasheet) was reviewed against its runs and
documents.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The residue has no reference of the pixel's own. The follower's offset spreads by about 9 mV at
       COL over mismatch at tt (a device-level deck of 60 followers, two seeds), more than a one-clock
       residue at k = 40 (about 9 mV), so an array pixel 1 sigma off misreads that residue by about 100
       %.
     - serious
     - Double sampling on the residue: a reset sample after the frame's first release, the end sample,
       and their difference.
     - Not yet built. Later work adds the double-sampling mode and a fixed-seed readout mismatch run with
       one sample and with two.
   * - V2
     - The model counted with the release plus the column's lag (0.1425 clocks at tt against a release of
       0.054), so at Qthr/(I T) = 3.90 it gave n = 40 in 200 clocks where the release alone gives 50. The
       model was compared with the transistors at one current only.
     - serious
     - The release for the counts and the bound, d' = d plus the lag for the residue's time origin. The
       transistors showed two more terms, which the model now carries: the comparator takes the node's
       level about 20 ns after the edge, so the counts see d less that aperture (d_c, which the model
       bench measures with probes at the k = 4 bin's lower edge), and the frame's first interval starts
       at the forced reset, which releases earlier and lower than a self-reset.
     - The model bench compares the model with the transistors at three currents at every corner
       (mid-bin, inside the band under the k = 4 bin's lower edge, n = 0), model_count and model_residue
       taking the worst. tests/test_model.py shows d, d_c and d' apart and the first interval.
   * - V3
     - kTC from .noise in power-down read 6 to 7 % under kT/C of the node at 1.45 V and 85 C at every
       corner, so the read noise read low by about 5 e-.
     - serious
     - kTC in the state of a real reset, checked against kT/C at the reset level; the larger is used.
     - The noise bench and the model bench print kTC from .noise beside sqrt(kT C)/q at the reset level
       and take the larger.
   * - V4
     - The node integrates from the release, so within d under a bin's lower edge the reset takes k + 1
       clocks (at tt, n = 40 against 50 for k = 4). The count rows were given as met without that band.
       The sweep on the present core puts the band's width at d less the comparator's aperture.
     - moderate
     - The band is stated at each corner, and the bin-edge sweep runs on the present core.
     - make bin-edges on the present core. Its band at each corner is in doc/crossings.rst, the README
       and the datasheet.
   * - V5
     - The model took the threshold sigma at the 8 mV limit at every corner, and the spread was measured
       at tt only.
     - moderate
     - The offset at each corner from a fixed-seed mismatch run, or a bound that such a run shows there.
     - Project rows threshold_sigma_slow and threshold_sigma_fast, 20 fixed seeds each, and
       threshold_sigma_typical on the 40 seeds of the locked row, each at most 6.5 mV. The model's offset
       is the bound that the row shows at its corner, and the parameter file says so.
   * - V6
     - At fast the junction's 5.72 pA at 85 C forces 12 to 13 resets a frame, and the model's offset over
       them gives a floor of about 90 dB, where the datasheet gave 116 dB.
     - moderate
     - The dark-limited floor is the model's own noise at zero photocurrent.
     - The model's dark-limited floor is its own noise at zero photocurrent, with a test of known answer.
   * - V7
     - The comparator's third attempt (decision 23.9 ns at slow) reset NODE about 180 mV above VTHR at
       fast in the ripple bench, and the cause was not traced. No ripple frame brings NODE near VTHR.
     - moderate
     - Trace the false reset in a waveform, then a fourth attempt, and a ripple frame that crosses VTHR.
     - Not yet built. Later work is the comparator's fourth attempt.
   * - V8
     - A one-clock residue at k = 40 at fast leaves half its bound at about 0.11 mV, against 0.7 mV
       between two runs of a quiet frame. The estimate bench at fast with reltol 1e-5 moved the residue
       and the calibration table alike, and the least margin went from 10.6 % to 12.8 % of the bound.
     - none
     - None needed: the calibration and the frames share the simulator's error.
     - Checked in review, no change.
   * - V9
     - The datasheet's estimate formula named VRST, while the reset level is 1.4585 to 1.4663 V by
       corner, 8.5 to 16.3 mV above VRST, more than a one-clock residue at k = 40.
     - moderate
     - The formula and the calibration list name the measured reset level.
     - The datasheet's estimate section. The estimate bench reads against a table whose zero is the reset
       level at a release.
   * - V10
     - The layout guide gave READ step, ripple and threshold sigma of earlier design runs beside the
       README's figures of the whole run. Two block decks held the kit's path, and comments cited the
       documents outside the project.
     - minor
     - Each figure once, from the run that it names. The decks reach the kit through PDK_ROOT.
     - The layout guide and the datasheet refer to the README's results table for the whole run. The
       block decks run with PDK_ROOT.
   * - V11
     - An array loads VRST and VTHR with the sum of its channels' currents, and the datasheet gave no
       current for either.
     - minor
     - The current of one channel from VRST and from VTHR in the datasheet.
     - The model bench prints the current that one channel draws from VRST and VTHR at each corner, and
       the datasheet gives it.
   * - V12
     - The follower's source is COL itself, and READ only turns on the sink, so on a shared column every
       follower stays on and COL follows the highest node. A channel can only have a column of its own.
     - serious
     - A select switch between the follower and COL, driven by READ.
     - Not yet built. Later work adds the select switch and a bench with two channels on one column. The
       datasheet asks for a column a channel.

Cases of the review of the double-sampling phase
------------------------------------------------

The next phase (double sampling on the residue, the model's corrections, the comparator) was
reviewed before its work began.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A reset sample at the end of the first clock cancels the residue of frames that end one clock
       after their last reset (1/k of all frames).
     - serious
     - The reset sample about 0.3 clocks after the edge of the first release, with its time in the
       estimate.
     - Not yet built. Later work adds double-sampling frames at m = 1 and m = 2 at k = 4, 10 and 40.
   * - W2
     - READ falling leaves NODE low by a step that decays with the column's creep (4.9 mV after 0.1 us,
       0.3 mV after 30 ms in a clock-still run at tt on the extracted core), so short frames do not
       calibrate it.
     - serious
     - COL settles under the forced resets, and READ's fall is made quick or is measured against time;
       the sample under reset is the fallback.
     - Not yet built. Later work adds a clock-still bench of NODE's shift at 1 us, 30 us and 30 ms after
       READ falls.
   * - W3
     - A dark frame at fast and 85 C always holds resets, and a two-sample spread of 0.9 mV at NODE would
       be three times the double-sampling floor.
     - serious
     - The range by the specification's definition with the dark-limited range beside it, and a
       two-sample spread of at most 0.25 mV at NODE, carried by the model.
     - The model bench prints the dark-limited range beside the dynamic range. The readout mismatch run
       is later work.
   * - W4
     - A 30 ns decision releases at about 65 ns at slow (d = 0.065), and the offset split needs a larger
       input pair than the node's capacitance leaves room for.
     - moderate
     - The release within 60 ns is the target, and the offset is budgeted anew before the next attempt.
     - Not yet built. Later work is the comparator's fourth attempt, judged by decision_time and the
       threshold spread rows.
   * - W5
     - The runs of the double-sampling phase, as channel frames, would take CI to 51 to 56 minutes on 8
       cores.
     - moderate
     - Clock-still runs for the readout mismatch and the READ fall, short frames, spread runs first.
     - CI wall time and the README's cost table.
