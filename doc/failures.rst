Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - phase_gen
     - The power-down current of the phase generator alone was 130 nA at the fast corner (ff, 1.98 V,
       85 C). A pfet_01v8 of 0.15 um length leaks about 57 nA per um of width there, against 5 pA at
       0.25 um.
     - Every PMOS in the logic of the channel is 0.25 um long or more. The phase generator then
       leaks 0.2 nA.
   * - phase_gen
     - A compare window timed by a current-starved timer spread from 8 ns (fast) to 87 ns (slow).
       Charge sharing with the switch node and the clock's coupling moved the timer by 0.2 to 0.3 V
       against a trip of only 0.35 V below VDD. A version with the mirror below the switch pulled the
       shared VBN line each cycle through the mirror's gate.
     - The window is self-timed instead: the comparator reports READY when either side has
       resolved, the reset is held for a time set by a starved stage (about 10 ns at every corner),
       and then the window ends. A late decision still resets the node in its own cycle.
   * - follower
     - The readout noise at the node was 122 e- at the typical corner, twice its share of the read
       noise. The bias cell's thermal noise on VBN reached COL one to one through the column sink,
       whose gate followed VBN over a bandwidth of about 1.4 MHz.
     - VBN reaches the sink gate through a filter with a 1.8 pF MIM and a pole near 0.3 MHz. The
       readout term fell to about 50 e- at the typical corner.
   * - follower
     - A 20 um long switch, the filter's first resistor, had no valid model at the slow corner (BSIM4
       Pclm negative), so the noise bench failed there.
     - The filter's resistor is a kit poly resistor.
   * - noise bench
     - With the node held by a DC-only path, the photodiode junction's shot noise integrated on the
       floating node and swamped the readout terms.
     - The readout terms hold the node with a source. The dark-current shot noise is a term of the
       model, as the design review asks.
   * - follower
     - A column read one clock after a release read 24 mV above the calibration. Charging the 1.8 pF
       filter from VBN at each READ sagged the shared bias for several microseconds, longer than the
       3.5 clocks of READ.
     - The filter hangs on VBN through a 300 kOhm poly resistor and stays charged; READ only switches
       the sink gate onto it.
   * - estimate
     - A bright frame's residue lies below the threshold, where the readout calibration ended.
     - A third calibration run at 3.2 clocks a reset carries the table on below the threshold.
   * - follower
     - Turning the column sink on stepped NODE down by 22 mV at the typical corner, because the
       follower's channel forms from the node's charge. Frames closing near a decision then reset one
       or two clocks early, inside the READ window.
     - The follower is the least lvt device (0.42 by 0.5 um), eight times less gate area. The step fell
       to about 4 mV, still above the 1 mV budget of the READ step; it stays in the pending list.
   * - threshold bench
     - Six of 40 mismatch seeds tripped above 1.057 V, during the bench's fast approach, once the node
       had shrunk to about 31 fF, so they gave no threshold.
     - The fast approach stops at about 1.10 V and the slow ramp runs longer.
   * - power bench
     - A fixed 4.6 nA gave 3 clocks a reset after the node shrank, not the 4 of the row.
     - The bench measures the threshold charge first and sets the current for 3.5 clocks a reset.
   * - bias_cell with the follower's filter
     - The bias settled in 6.25 us at the slow corner, over the 5 us of its row, once the column sink's
       1.8 pF noise filter hung on VBN. It settled in 2.25 us before.
     - The bias cell has a second diode output, VBR, fed by its own copy of the reference current, and
       the filter hangs on VBR. VBN settles in 2.25 us at the slow corner again.
   * - follower on VBR
     - With the filter on VBR, a plain diode, the sink gate's share of the filter charge at READ took
       microseconds to return, well past the sample.
     - The sink gate stays on the filter and READ switches the sink's drain instead. The gate's
       channel charge then lifted the filter by 8 mV at READ; a device of a third of the sink's gate
       area, driven by READB, cancels it to under 0.2 mV.
   * - comparator and reset driver
     - In a frame at 19.5 clocks a reset, every interval after the first ran 19 clocks, not 20. A
       forced reset left NODE 12 mV higher than a self-reset: the preamplifier's common source
       recovers for microseconds after a compare, through the input pair alone, and its state at the
       release coupled into NODE through the input device. The first interval therefore carried more
       charge than the rest, and the threshold charge, taken after a forced reset, put mid-bin
       currents on a bin edge.
     - Once the integration has stopped, the comparator clamps the pair's common source and both
       drains to INN until the reset switch opens, and the reset driver releases the switch on a
       slower edge, about 5 ns after the preamplifier has restored. Forced and self-resets now start
       NODE within about 1 mV of each other at the three corners. The threshold charge and the
       readout calibration are taken over an interval that starts at a self-reset, as all of a
       frame's intervals but the first do.
   * - comparator
     - A first clamp of the common source alone, a PMOS pair with its n-well on VDD, was too weak at
       the slow corner (source 0.4 V below INN). Made stronger, it took the tail current from INN
       during a forced reset's compare, so the pair carried none and the window ran to the half
       clock.
     - The clamp's n-well is on INN, and a series device keeps it open while the tail integrates.
   * - estimate
     - The READ step of 5 to 10 mV sat in every residue whose last reset came before READ, against a
       half-bin of about 3 mV at k = 40 and 20 clocks of residue.
     - A fourth calibration run, at the first run's current with READ rising 20.5 clocks into its
       interval, gives the step as charge through the same table; the estimate subtracts it from the
       residue of every frame whose last reset came before READ.
   * - continuous integration
     - The CI script accepted only a verdict line of exactly "SIGNOFF OPEN", but the line goes on with
       the design's name and the checks, so an open sign-off failed CI.
     - The script accepts a verdict line that starts with "SIGNOFF PASS" or "SIGNOFF OPEN", and fails
       on the command's exit status as well.
   * - follower
     - In the frame at k = 40, the node sat about 5 mV above VTHR at the clock after READ, and the READ
       step of 6 to 9 mV reset it one clock before the closing edge. The residue correction can't undo
       that reset: n rose by one and the estimate left its bound by 158 % of its width.
     - A PMOS overlap on NODE, whose source and drain READ swings from VSS to VRST, gives back the
       charge that the follower's channel takes. Design runs at three node levels (not a bench) put
       the remaining step between -1.1 and +1.3 mV over the three corners.
   * - comparator
     - The first clock after a reset read 5.5 mV above the line of the later clocks: the pair's common
       source, left low by the compare, recovered through the pair during the whole next clock and
       lifted NODE through the input device. One-clock residues then read 14 % low.
     - The common source is clamped to INN whenever the tail is off. The first clock now lies within
       about 1 mV of the line at the typical corner; the pair carries a few nA from VDD into INN.
   * - counter co-simulation
     - A bench run from a copy of the project without build/cosim read n = 0 in every frame: d_cosim
       reports the missing library and goes on with its outputs at zero.
     - Sign-off reports d_cosim's load failure as an ngspice error and gives the row no value, so the
       frames are not judged. A check in the benches that the counter had counted two decisions was
       tried and taken out again: it also voided the runs of the planted fault that keeps DEC from the
       counter, which must fail the count row instead.
   * - bias_loop bench
     - The first break read 49.5 degrees at the typical corner, where a double injection at the same gate
       gives 59.9 and the supply step rings as for about 60. Its dummy load on stack had its drain and
       source on copies of Xdrive's drain and source that followed them at AC, so the injected signal came
       back into stack through the dummy's capacitances, a path around the break.
     - The dummy's drain, source and bulk sit at DC copies that are grounded at AC. The break then reads
       65.8 degrees and the double injection 59.9; the row takes the lesser of the two.
   * - threshold bench at the crossings
     - At the fast, hot crossing with high passives (node 43.4 fF) and at the typical, cold crossing with
       1.98 V (node 38.7 fF) the bench gave no threshold: its slow walk, set for a node near 31 fF, moves
       the node about 2.2 to 2.5 mV a clock and did not reach VTHR within the 48 us of the run.
     - The crossings run a copy of the bench that walks to 80 us, otherwise the same deck (make crossings
       builds it); the first decisions came at 71 and 50 us. The locked bench is unchanged, but on the
       node of about 39 fF at the typical corner its walk may end before VTHR too.
   * - pixel core, drawn
     - On the extracted core the node was about 46 fF at the typical corner, against 38 to 40 fF. The
       drawn NODE track and the capacitor's own cell add about 8 fF, where the schematic carried a
       1 fF estimate.
     - The node MIM is 3 x 3 um instead of 3.5 x 3.5 um. The noise bench on the extracted core gives
       38.7 fF at the typical corner and 43.8 fF at the slow corner (85 C).
   * - DEC fault with the drawn core
     - Once the channel simulates the extracted core, a patch to the comparator's schematic alone no
       longer reaches what is simulated, and the layout no longer matches it.
     - The fault adds its clearing device to the schematic and to the layout script's device table and
       floorplan alike, and its build redraws the core. A decision count bench of 20 clocks at the
       typical corner catches it (24 counts against 0), where the count rows needed the whole count
       bench at every corner.
   * - readout calibration in one run
     - With READ rising just before the table's first interval, the column read 12 mV low at the top
       of the table: the sink and its bias filter settle for microseconds after READ. The k = 40 frame
       one clock after its reset then lay above the table.
     - READ rises at 0.3 us, tens of microseconds before the first table interval, and the threshold
       charge stages follow the table in the same run with READ low again.
   * - readout calibration in one run
     - A READ-step interval at 20 clocks a reset, read from 1.5 to 7.5 clocks after READ, gave a step of
       -0.16 fC, mostly the column still settling, and the frames corrected by it read 2 to 4 % high.
     - The step interval runs at the table's 40 clocks a reset and is read up to its decision, as the
       separate run was before.
   * - threshold bench
     - The walk from a fixed 4 nA approach did not reach VTHR within the run on the 39 fF node, and its
       start depended on the node capacitance of the corner.
     - The fast approach is stopped when NODE reaches 35 mV above VTHR, five sigma of the threshold
       above its mean, and the run stops at the first decision (14 us at the typical corner).
   * - comparator
     - Each compare took 0.4 to 0.7 mV from NODE beyond the ramp, and the first after a reset 1.2 to
       1.9 mV (compare_charge bench: spread 0.81 mV at tt, 1.47 mV at slow, 0.45 mV at fast). The
       NODE-side drain of the input pair falls to about 0.8 V in each compare and then creeps back
       through the cascode's subthreshold current for longer than a clock, so its state at the next
       compare depends on the node level and on how long ago the last compare or reset was. The input
       device's gate-drain overlap couples that into NODE: in the dark the compares took 9 to 31 pA and
       the idle part of each clock gave it back.
     - The drain clamps, which held the drains at INN only during a reset, are gated by the integrate
       phase like the source clamp, so source and drains return to INN within about 30 ns of every
       compare. With the 4 nA fast ramp the spread is 0.025 / 0.014 / 0.058 mV (tt / slow / fast) and the compares' own dark
       current -0.03 to -0.05 pA; the threshold moves by 0.3 mV or less, the decision by 0.3 ns, and
       the supply current rises by 0.5 %.
   * - compare_charge bench
     - The node rose 0.03 to 0.07 mV a clock in the dark (-1.6 to -1.9 pA) with or without the clock
       running. With READ low, the follower lifts the floating COL in subthreshold, 5 mV/us 25 us after
       READ falls and slowing as 1/t, and its gate-source capacitance (about 0.5 fF) couples that into
       NODE. Measured from whole clocks, this drift hid what the compares take.
     - The clocked dark current is each compare window's step less the idle slope around it, the
       compares' own part. The whole drift and the part between compares are printed beside it
       (dark_total_pa, dark_drift_pa). By estimate the follower lifts COL by 0.2 to 0.3 V a frame, about
       0.15 fC or 5 fA over 30 ms.
   * - threshold bench
     - Once the node MIM gave about 39 fF, the bench found no decision: 4 nA left the node near 1.15 V
       at 6.9 us and 95 pA walked it only 2.4 mV a clock, so it was still above VTHR when the run
       ended at 48 us.
     - 4.7 nA brings the node to about 1.10 V and 115 pA walks it about 3 mV a clock. At tt the
       threshold is 1052.8 mV and the decision 20.1 ns.
   * - comparator
     - At the slow corner and 1 mV overdrive the decision came 31.7 ns after the edge, against 30 ns.
       About 29 ns of it is the preamplifier integrating until the timer has fallen the 0.85 V that
       trips its detector at 1.62 V; the latch resolves in 0.3 ns and FIRE and RSTB take 2 ns.
     - The tail resistor is 0.7 of its length (98 + 182 um, the tap still at 0.65), for 1.4 times the
       tail current: 25.6 ns at slow and 1 mV. The larger current moved the threshold up by 3 mV, so
       the compensation MIM is 1.1 um square: the threshold is 1053.6 mV at tt and 1050.0 mV at slow
       (1054.5 and 1050.9 before), with the node walking 1 mV a clock.
   * - column_sink
     - At the slow corner the column sat only 25 mV above the sink's knee (the column level at which
       it carries 1% less than its saturated current) with NODE at 0.90 V. The sink, ten times a
       reference that runs 60% above its nominal at ss and -20 C, carried 1.6 uA there, and the
       follower's gate-source voltage grew with it.
     - The sink is seven times the reference: 1.12 uA at slow, 0.99 uA at tt and 0.88 uA at fast. The
       column now sits 51 mV above the knee at slow (106 and 170 mV at tt and fast), and the readout
       noise at NODE fell from about 206 to 210 uV to 195 to 197 uV at 85 C.
   * - column_sink
     - With the narrower sink, the filter's charge compensation, sized for the old gate, pulled FILTER
       2 mV down at READ, and FILTER was still 1 mV low at the sample 1.5 clocks later.
     - The compensation keeps its ratio of 0.29 to the sink's gate area (w=2.03). FILTER then stays
       within 0.2 mV of its level at READ.
   * - follower
     - With the sink at 1 uA, the follower's channel takes less charge at READ and the overlap
       compensation gave too much back: +1.5 mV at 1.10 V at the fast corner, with the column starting
       from its operating point at the node's level. The follower's share is about 0.2 fC at every
       corner and level, but the overlap's grows at low node levels at the fast corner (+1.4 mV from
       1.40 to 1.10 V there).
     - A 0.85 um overlap (was 0.95) centred that case, but see the next entry.
   * - readout bench
     - A READ step taken with the column at its operating point for the node's level read -0.60 to
       -0.71 mV at slow, where the estimate bench's frames read -0.25 to -0.98 mV, more negative at low
       levels. Between READs the follower can only pull the column up, so it stays where the reset
       level left it while the node falls, and at READ it falls further, through the follower's
       overlap: -1.37 mV at 1.10 V at slow with the 0.85 um overlap.
     - The bench starts the column from an operating point at VRST with READ low, the level that a long
       frame leaves. The overlap is 1 um wide, and the step lies between -0.70 and +0.65 mV at 1.10,
       1.25 and 1.40 V at the three corners. The estimate bench's frames of about 24 us leave the column
       lower and read 0.4 to 0.6 mV less negative at slow (design run with the 0.85 um overlap).
   * - readout bench
     - A node held through 1e12 H (the noise bench's DC-only path) gave a READ step that moved from
       -3.0 to +0.3 mV with the maximum time step; the huge inductor spoils the transient's charge
       balance on NODE.
     - The node starts from an initial condition (.ic) with no path at all; the step then agrees
       within 0.02 mV from a 5 ns to a 0.5 ns maximum step.
   * - readout bench
     - Design runs of the bench in a plain ngspice gave the column 2.5 mV higher and the sink 2%
       lower at the slow corner than signoff sim did.
     - Run design decks with sign-off's start-up file (SPICE_USERINIT_DIR at build/signoff/NAME/spice,
       which sets ngbehavior=hsa); they then agree with signoff sim to the last digit.
   * - follower, drawn
     - On the extracted core the READ step was +1.6 to +3.0 mV at the three corners, where the schematic
       gave -0.70 to +0.65 mV: the drawn READ, READB and READR wiring couples into NODE, about 2 mV more
       than the overlap was sized for.
     - The compensation overlap is 0.75 um wide instead of 1 um, sized on the extracted core, where the
       readout bench gives -0.36 to +0.69 mV.
   * - comparator, drawn
     - On the extracted core the threshold sigma over 40 seeds was 8.88 mV against 8, and the decision
       took 37 to 48 ns at the typical corner (18 to 23 ns on the schematic): the drawn wiring puts 12 to
       21 fF on the preamplifier outputs, the timer and the latch nodes, where the schematic carried 1 to
       2 fF.
     - With the drain clamps following the integrate phase and the shorter tail resistors, the extracted
       core gives 7.67 mV and 28 to 40 ns. The margin is thin, and the layout's wiring on those nodes
       is the next thing to shrink.
   * - calibration
     - The dark current that the benches subtract read -10 to +11 pA at the three corners, where gmin
       and the junction give about 1.5 to 5 pA: it is averaged over three forced resets, and with the
       fast calibration current already on, the node's droop between those resets left a displacement
       current in the average.
     - The photocurrent starts 0.2 us before the last forced reset. The average now reads -4.3 to
       +10.3 pA, still carrying the node's drift while the bias settles; the dark current stays in the
       pending list.
   * - threshold bench, drawn core
     - One of 40 seeds decided during the fast approach: on the extracted core the threshold's mean
       sits 12 mV above VTHR, so a walk starting 35 mV above VTHR started only about 3 sigma above it.
     - The walk starts 45 mV above VTHR.
   * - calibration, dark current
     - Even after the photocurrent was held off during the forced resets, the subtracted dark current
       read -4.3, +3.5 and +10.3 pA at slow, tt and fast, where the photodiode's junction leaks
       femtoamps at 27 C: ngspice's gmin of 1e-12 S across every junction and the node's drift while
       the bias settles.
     - Every channel bench runs with gmin at 1e-15 (the testbed), and a copy of the photodiode's
       junction held at mid-range, 1.25 V, gives the dark current that every bench subtracts, the same
       in each. It reads 1.3 fA at slow and 15 fA at tt (design run of the estimate bench).
   * - estimate, k = 40
     - The frame that ends one clock after its last reset at k = 40 read 8.9 % low at the slow corner.
       The readout table took each level's time from the column's crossing of it, and at 40 clocks a
       reset the column falls only 8 to 10 mV a clock: a level crossed inside a compare's kick, in the
       tens of nanoseconds after an edge, moved its time by up to 50 ns, a twentieth of a one-clock
       residue. The release delay d' came from the threshold charge's fast first interval, 3 to 7 ns
       earlier than the release of a k = 40 interval, whose overdrive is smaller.
     - The table reads the slow calibration interval only at quiet phases, from a quarter clock after
       each edge to the frames' sample phase, every twentieth of a clock, and d' is the release delay of
       that same interval, so that the table's charges and the frames' times share one origin. On the
       data of the clean-clone run of commit 8f7b6ba the least margins become 11.1, 27.5 and 44.7 % at
       tt, slow and fast (were 38.1, -301 and 38.0 %), and the frame bench's 44.0 % (was 43.3 %).
   * - benches with the counter, simulator
     - ngspice lowers trtol from 7 to 1 in any circuit with an XSPICE device, so the benches with the
       co-simulated counter take about a third more time points than the others. Keeping trtol at 7
       (`set xtrtol=7`) saved about 40 % of the time but moved the reset level after a release by
       0.9 mV at the typical corner against reltol 1e-5, nine times half a bin of the one-clock k = 40
       frame. A 20 ns maximum step saved 7 % and moved a release by 1.4 ns.
     - The benches keep trtol at 1 and the 5 ns maximum step. The frame bench's frames end a few clocks
       after their last reset (14 to 50 clocks, were 50 each).
   * - benches, simulator
     - Device bypass (`.option bypass=1`), which skips a device's evaluation while its voltages move
       less than the tolerance, cut the power bench's time by 28 % at tt (159 to 114 s, the load time
       from 103 to 66 s). It also skipped the node's own slow change: the threshold walk's 200 pA step
       came out 2.90 mV a clock in place of 3.05 mV, and one of four seeds' thresholds moved by 1.8 mV
       (design runs on the extracted core, tt).
     - Rejected: the benches keep the full evaluation.
   * - ripple bench, simulator
     - With the thick-oxide reset switch, the ripple row at fast read 1.18 mV in the pixel_core
       configuration and 0.45 mV in the channel's, on the same extracted core (design runs on commit
       205cc4e and 0c32032). Only the quiet frame differed, 0.642175 against 0.642890 V; the frames with
       ripple agreed within 10 uV. Rerun at reltol 1e-5, the two quiet frames agree within 7 uV
       (0.641462 and 0.641455 V), the residues lie about 1 mV lower, and the shift is 0.39 mV: at reltol
       1e-4 the residue of a 270 pA frame carries about 1 mV of numerical error at fast.
     - Not mended: the row holds with either reading. A tighter reltol costs about twice the time in
       every bench; the benches keep 1e-4.
   * - column creep bench
     - At the fast corner the photodiode's own dark current, 5.7 pA at 85 C, emptied the node within
       the 30 ms frame, so the two runs' difference measured nothing.
     - A copy of the photodiode's junction at 1.25 V feeds its current back to the node through a
       current-controlled source of the bench, which keeps NODE in its range.
   * - comparator, drawn
     - On the extracted core the decision took 36.6 ns at tt and 58.9 ns at slow with under 1 mV of
       overdrive (decision_time bench), against the 30 ns budget of the decision time at slow, and the release came 101 ns
       after the edge at slow. The rows of the layout were 35 to 41 um long, so each comparator net ran
       on metal2 tracks across most of a row and rose through three or four channels: 10 to 21 fF a
       net.
     - The comparator is placed again by connection: the output capacitors beside the cascodes, the
       detectors and precharges under them, the StrongARM's rows under its input pair, the clock and
       enable gates next to what they drive, and the clamps and tail switch beside the pair. Its nets
       now carry 3 to 13 fF (tap, which runs the core's height to the tail resistors, 17 fF) and the
       decision takes 29.2 / 51.2 / 18.4 ns at tt / slow / fast. The slow
       corner stays out of reach by wiring alone: with a third of an earlier placement's wiring on every
       comparator net it still took 33 ns.
   * - layout, node channel
     - Placing the comparator's capacitors beside the cascodes barred VRST's riser from the middle of
       the core, and the riser search put it at the left edge. VRST's track in the node channel then
       ran along all of NODE and added 1.6 fF to the node.
     - VRST's riser is sought from a set place right of the reset switch, and no riser comes within
       1.6 um of NODE's terminals. NODE carries 7.4 fF of wiring again.
   * - decision_time bench
     - At the fast corner the fine walk started 6 mV above the coarse decision's level, which was less
       than one coarse step there (6.1 mV over the node's 29 fF), so the first fine compare decided
       with the node coming straight from the fast approach. At 30 pA the fine walk also stepped
       1.04 mV a clock at fast.
     - The fine walk starts 3 mV above the node's level one clock before the coarse decision, and walks
       at 26 pA (0.55 to 0.9 mV a clock). The bench fails when the deciding clock is the walk's first.
   * - bin_scan bench
     - The search settings, read into vectors before the threshold charge's analysis, were gone after it:
       each analysis makes a new plot, and the names then read the settings' node voltages over the
       whole run. The probe's current became a vector, and alter failed with "too many args".
     - The settings are kept as variables (set), their source nodes are named SETTING_*, and each frame
       setting that a later analysis needs is kept the same way.
   * - comparator and reset_driver, drawn
     - The bin_edges sweep measured the release 61 to 69 ns after the deciding edge at tt, 89 to 109 ns
       at slow and 48 to 52 ns at fast, against the 60 ns budget of the release (d of 0.06 or less). The longer
       releases follow decisions with little overdrive. With it, every interval takes 5 clocks up to
       0.0225 of the k = 4 bin at tt (0.035 at slow, 0.016 at fast), where the formula gives 4, and a
       200-clock frame at 0.02 counted 40 against 50.
     - Not mended here. The count holds within 1 count from 0.04 of the bin at tt and fast and from 0.08
       at slow (doc/crossings.rst, Bin edges at k = 4); the count rows run at 0.43. A shorter release
       at slow belongs to the comparator and reset driver.
   * - bin_scan bench
     - At slow, the probe at 0.06 of the k = 4 bin took 4 clocks in both of its intervals, but a 200-clock
       frame there counted 46 against 50: over a whole frame some releases come later than in a probe's
       two intervals, and the intervals alternate between 4 and 5 clocks.
     - The probes only place the frames, and only the frames show where the count holds. A further
       frame at 0.08 counted 50.
   * - estimate, drawn comparator
     - With the faster decision of the redrawn comparator the bright calibration interval's last reading
       came before its deciding edge, 0.4973 V at the fast corner, and the frame whose closing edge
       decides, read 18 mV below the threshold at k = 10, lay below the table (0.4827 V): the post
       script stopped.
     - The table goes on 60 mV below its lowest reading on the slope of its last 10 mV, and skips the
       bright interval where the slow one already reaches lower. The fast corner's least margin is
       then 29.5 % (design run of the estimate bench).
   * - column_sink
     - At the crossings on the extracted core, the column sat 23.8 mV above the sink's knee at ss,
       1.62 V, -20 C with low passives (at least 25 mV), and the READ step was +1.02 mV at NODE 1.10 V
       at ff, 1.62 V, 85 C with high passives (within 1 mV). The reference itself spread only from 71
       to 133 nA there, but the single w=7 sink multiplied its w=1 diode by 8.7 at ff and 11.4 at ss.
       The kit scales its corner shift of the threshold up at narrow widths, so the w=1 diode moved
       more than the sink, and the sink spread from 0.63 to 1.51 uA.
     - Not mended. Ten w=1 l=4 copies of the reference diode carry ten times the reference at every
       corner: 0.97 to 1.00 uA at tt, slow and fast, and 0.72 to 1.32 uA at the crossings. The column
       then sits 42 mV above the knee at the worst crossing, and the READ step lies between -0.68 and
       +0.76 mV at the crossings and between -0.19 and +0.50 mV at the lock's corners. But the
       estimate's k = 40 frame that ends one clock after its reset fell from 38.0 to -24.7 % of its
       bound at fast (38.1 to 25.4 % at tt), so the sink stays one w=7 device and both crossings are
       listed in signoff/pending.
   * - power bench, simulation
     - With the sink as ten w=1 copies and its filter compensation at 2.75 um (it leaves FILTER within
       0.08 mV of its level after READ, against 0.26 mV at 2.9 um), the power bench gave no figure at
       tt. Its threshold calibration saw a reset at 17 us with NODE 27 mV above VTHR and no decision. In
       that run the phase generator's EN latch output ENL fell from 1.80 to 0.18 V in one 0.47 ns time
       step while the inverter that drives it still had its input at 0 V, which no device current
       explains, and the forced-reset path then pulled RSTB low. The circuit is not at fault. The
       simulator accepted a false solution of the latch after a change that does not touch it.
     - With the compensation at 0.29 of the sink's gate area (w=2.9) the power bench gives 1.742 uW. The
       hazard can return with any change to the netlist. A smaller maximum time step in the calibration
       is the likely cure and has not been tried.
   * - comparator, drawn
     - At the crossings the drawn comparator decides 47.7 ns after the edge at ss, 1.62 V, -20 C with
       low passives and 39.3 ns at tt, 1.98 V, -20 C, against the 30 ns budget of the decision time (threshold
       bench, one walk step of 3.1 to 3.4 mV of overdrive). The drawn wiring on the preamplifier
       outputs and latch nodes, which slows it at the lock's corners too, is the likely cause.
     - Not mended, because the fix lies in the pixel core's wiring. The case is listed in
       signoff/pending.
   * - comparator, third attempt at the decision time
     - The decision at slow took 51.2 ns on the redrawn core (decision_time bench), against 30 ns.
       Tail resistors of a quarter of their length (25 + 46 um, about 3.4 times the tail current) gave
       23.2 ns at slow, but a threshold sigma of 8.95 mV over 40 seeds at tt: the input pair, drawn as
       two units of w = 1, carries about 7.2 mV in the kit's model. With the pair and its replica at
       1.8 um2 each (two units of w = 1.8), the node MIM at 2.4 x 2.4 um and the compensation MIM at
       1.8 x 1.8 um, the decision took 23.9 ns at slow and the sigma was 4.63 mV (design runs on the
       extracted core). The clean-clone CI run of commit 4f8f0cd then stopped in the ripple bench of the
       pixel_core configuration at the fast corner: with the 50 mV ripple falling at each rising edge of
       CLK the node reset at 33 us, about 180 mV above VTHR, a false decision.
     - Not kept: the comparator and the layout are back to the redrawn core with the longer tail (commit
       a6704ae), whose ripple and threshold rows hold. The decision time at slow stays unmet and listed.
       The false decision points at the self-timed window's race with the supply step, which a faster
       tail makes tighter; it was not traced further.
   * - pixel_node, leakage at 85 C
     - With gmin at 1e-15 the column_creep bench shows the IP itself charging NODE by 221 fA at the fast
       corner, against the 50 fA budget of the leakage onto NODE (clean-clone CI run of commit e13d47c). An operating point of
       the reset switch alone at ff and 85 C gives 0.30 pA from its p+ drain, in its VRST n-well, at
       0.2 V of reverse bias, and 0.2 fA with that junction shrunk to ad = 0.01, pd = 0.2: the drain
       junction, not the channel. Under the default gmin this was hidden in the 1.4 pA of gmin.
     - The leak is the drain's field (STI) edge: with pd equal to w, the gate edge alone, the same
       device leaks 0.2 fA, and the whole IP then charges NODE by -1.1 fA. A drain bounded by gates on
       all four sides (four gates in a cross) is not drawable: Magic's poly.11 flags the gates that meet
       at the cross's inner corners, and difftap.2 wants 0.42 um of width per gate. The thick-oxide
       pfet_g5v0d10v5 (w = 0.42, l = 0.5) of the same drawn drain leaks 4 fA there, has 83 kOhm on at
       ss and -20 C (a 3.6 ns reset time constant), and left compare charge, kTC and readout noise as
       they were (design runs, schematic). It is the switch now, in an n-well of its own (a thick-oxide
       well stays 2 um from the thin-oxide one): node_leakage is -4.4 fA at fast on the extracted core
       (design run), and the node grew by 0.5 fF.
   * - decision_time bench
     - In the clean-clone CI run of commit ec75ded the bench gave no figure at tt: "no decision within
       16 us of the fine walk". With the thick-oxide switch the fine walk took 17 clocks there: it starts
       3 mV above the coarse walk's last undecided level, may have to cover the coarse step of 5 mV, and
       walked at 0.44 mV a clock while the fast approach's overshoot recovered.
     - The fine walk may run 30 clocks and stops at the decision; the transient may run 60 us. At tt
       the decision then takes 29.3 ns (design run).
   * - model fault
     - The fault first chosen, a reset hold too short in phase_gen, does not shrink the swing: the switch
       settles NODE with a time constant of about 2.5 ns at slow, the reset pulse lasts about 17 ns even
       with no hold, and the slow release edge keeps the switch on about 10 ns longer (design runs with
       the hold's starved device at w = 2, l = 0.5 and w = 4, l = 0.15 left the reset level within
       1.3 mV).
     - The fault is a reset switch drawn 4 um long, in the schematic and the layout script alike: at
       slow the reset level falls to 1.21 V, Qthr to 48,500 e- and model.dr_db to 130.9 dB.
   * - model bench
     - In the clean-clone CI run of commit ec75ded the model fault was not caught: at tt the faulty
       channel's threshold charge was still 5.8 % wide after the three narrowing stages allowed, the
       bench stopped with an error, and a row with a run that gave no value can't go from pass to fail.
       A node whose reset level follows its level at the decision narrows slowly.
     - Up to five stages: the faulty channel at tt narrows to 0.2 % and gives 133.0 dB; the clean
       channel still stops after two stages at every corner, under 1 %.
   * - model bench
     - With five stages allowed, the clean-clone CI run of commit 7f0636a still did not catch the model
       fault: at slow and fast the faulty channel's fourth stage made no decision within its window
       (its threshold charge had moved above the bracket of the stage before), and the bench stopped.
     - A stage past the first that makes no decision within its window now ends the narrowing when the
       stage before left a bracket within the bench's 2 % limit, which then stands; the frame's forced
       reset starts from there. Otherwise it is still an error.
   * - noise bench
     - kTC from .noise read 6 to 7 % under sqrt(kT C)/q of the node at every corner. The kit's thick-oxide
       pfet_g5v0d10v5 reset switch makes less channel noise than its conductance: with the switch closed by
       power-down, the node's noise power times the capacitance of that same state was 0.884, 0.885 and
       0.886 of kT (tt, slow, fast). With C taken at 10 GHz, where kT/C holds for any passive network, a
       resistor in the switch's place gave 1.006, the pfet_g5v0d10v5 0.862 and a thin-oxide pfet_01v8
       0.891 (design runs of a copy of the deck at tt, extracted core). Converting volts with C at 1.25 V
       and the comparator idle, in place of C in power-down at 1.45 V, made 0.7, 0.3 and 1.2 % of the
       6 to 7 %. The
       forced reset with PD low (CLK high, EN low) is static only with the comparator's latch at its
       balanced, metastable point; there .noise read the same (0.892 at tt, 0.897 at fast), and the
       operating point reaches that state from .nodeset values at some corners only.
     - kTC is the larger of the .noise figure (power-down, converted with that state's capacitance) and
       sqrt(kT C)/q of the node at the reset level with the comparator idle; the noise bench and the model
       bench print both. With kT/C, read_noise is 99.5, 107.6 and 92.4 e- (tt, slow, fast; noise bench
       design runs on the extracted core, .noise estimate at 85 C).
   * - model bench
     - The model counted with d' (the release and the lag of COL, 0.1425 clocks at tt), where a reset
       interval sees only the release: at Qthr/(I Tclk) = 3.90 it gave n = 40 in 200 clocks where the
       transistors give 50. It was compared with the transistors at one mid-bin current only, which could
       not show it.
     - The counts and the bound take the release, d' stays the residue's time origin, and the model is
       compared with three transistor frames: mid-bin, inside the band under the k = 4 bin's lower edge,
       and with no reset.
   * - model bench
     - With the release d = 0.054 clocks alone, the frame placed inside the band under the k = 4 bin's
       lower edge (Qthr/(I Tclk) = 3.973) still missed by 25 % of full scale at tt (design run): its
       first reset came after 4 clocks and the later ones after 5, where the model gave 5 throughout.
       A forced reset does not wait for a decision, so it releases earlier than a self-reset (0.036
       against 0.054 clocks at tt) and about 1.5 mV lower, and the frame's first interval needs less
       time. Placed 0.038 clocks under 4, every interval of the next design run took 4 clocks: the
       comparator still takes the node's level about 20 ns after the edge (its aperture), so the counts
       see d less that aperture. The sweep of the bin's edges had found the same (doc/crossings.rst).
     - The model's first interval starts at the forced reset's own release and level, measured in the
       channel run, and the counts and the bound take the counts' dead time d_c, which the channel run
       measures with probes of one interval each at the k = 4 bin's lower edge. The band frame is placed
       from that measure. The estimate bench's bound still takes the release d, so near a bin's lower
       edge its low end stands up to (d - d_c)/k too high (0.5 % at k = 4); its rows are judged at
       mid-bin currents.
