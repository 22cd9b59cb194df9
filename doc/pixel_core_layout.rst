Pixel core layout
=================

The pixel core (pixel_core: node capacitor and reset switch, comparator, reset driver and
follower) is drawn in Magic by one script, ``layout/pixel_core.tcl``. It calls the kit's draw
procedures for every transistor, MIM capacitor and poly resistor, places them in rows and wires
them by coordinates. Nothing else draws or routes it.

.. image:: pixel_core_layout.png
   :width: 300

Building and checking
---------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make layout``
     - draws ``build/layout/pixel_core.gds`` in batch Magic (about 2 s) and prints each row and channel
   * - ``make layout-png``
     - renders ``doc/pixel_core_layout.png`` from it with KLayout
   * - ``signoff extract signoff/pixel_core.toml pixel_core``
     - matches layout and schematic in seconds and writes ``build/extracted/pixel_core.spice``
   * - ``signoff run signoff/pixel_core.toml --only drc,lvs``
     - KLayout's and Magic's rules, and LVS
   * - ``signoff run signoff/pixel_core.toml``
     - everything, with the ripple row on the extracted core at three corners

The schematic ``circuits/pixel_core.spice`` includes its four children, so LVS sees the whole
circuit. The children no longer carry estimated wire loads: the extraction gives the real ones.

Changing a size
---------------

Every device is one line of the table at the top of the script: kit model, w, l, nf and its
drain, gate, source and body nets. When you change a size in ``circuits/``, change the same line
and run ``make layout``; LVS fails until both agree. The script refuses nf other than 1, a body
that differs from the well the device sits in, and a matched unit under 0.42 um wide.

Floorplan
---------

The comparator is placed so that each of its nets reaches one channel, or two neighbouring ones, and
its terminals sit close together along that channel. A device marked ``down`` in the script turns its
gate to the channel below and its source and drain to the channel above, which lets the gates of one
row share a channel with the outputs of the row above.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Row
     - Contents, left to right
   * - 0
     - node capacitor C_NODE (2.4 x 2.4 um, NODE on its top plate) on its own, and C_COMPENSATE
       (1.8 x 1.8 um), both over the input pair
   * - 1
     - input pair and timing replica as D A B R R B A D (A input on NODE, B input on VTHR, R replica,
       D dummies), the follower, then the compensation PMOS and the reset switch in the VRST n-well
   * - 2
     - the five clamps in the VTHR n-well and the tail switch, beside the pair's sources and drains;
       the cascodes as D A B R R B A D under the pair; then C_TIMER and the matched C_OUT_P and C_OUT_N
       side by side, whose outputs meet the cascodes' drains in the channel below
   * - 3
     - enable NOR, detector enable and detector reset; the output precharges and detectors under the
       cascodes (P, R, N); the StrongARM's input pair
   * - 4
     - latch clock NAND and inverter; the StrongARM's cross-coupled NMOS pair mirrored about its tail,
       under its input pair; the stack precharges
   * - 5
     - the cross-coupled PMOS pair mirrored, with its precharges, and a low-threshold inverter at each
       end
   * - 6
     - set and reset requests, mirrored
   * - 7
     - FIRE driver, SR latch, DEC and READY drivers
   * - 8
     - FIRE sense, the reset driver and the READ inverters; READR's pull-up in its own VRST n-well
   * - 9
     - restore gate
   * - 10
     - the tail resistors as one snake of 8 straight res_high_po segments, 0.35 um wide: 3 of 8.33 um
       for the upper part (25 um) and 5 of 9.2 um for the lower (46 um)

Each transistor's gate runs on metal1 into the channel on one side of its row and its source and
drain into the channel on the other. Every net has a metal2 track in each channel it reaches, and
a net on more than one track rises on metal3 beside its terminals. Capacitors reach their channel
on metal3. A capacitor row's top plates come out on metal4 below the capacitors; the three
comparator capacitors in row 2 are marked ``close`` and take theirs out to the left instead, so that
the cascodes' channel stays 0.5 um below the row.

NODE lies on one metal2 track in the channel under the node capacitor, with a VSS track above it and,
near the reset switch, the VRST track below it. It reaches the capacitor's top plate, both A gates, the
reset switch's drain, the follower's gate, the compensation gate and C_COMPENSATE. Only VSS stubs
cross it, and no riser comes within 1.6 um of it. VRST's riser is sought from a set place right of the
reset switch (``riser_at`` in the script), so its track in that channel stays off NODE: where the
capacitors of row 2 pushed the riser to the core's left edge, the track ran along the whole of NODE
and added 1.6 fF to the node.

The width of row 0 places tap's riser. With C_NODE at 2.3 um the riser moved beside CMPB, took
4.2 fF from it, and CMPB's fall at each clock kicked NODE by 47 mV through C_COMPENSATE. At 2.4 um
tap couples to nothing but VSS, PD (1.3 fF) and NODE (0.8 fF). When you resize a capacitor in row 0,
look at tap's coupling capacitors in ``build/extracted/pixel_core.spice``.

Ports
-----

Every port is labelled on its metal2 track in the top cell; RSTB is labelled too, for the benches'
probe ``v(xdut.xcore.rstb)``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Net
   * - NODE
     - integrating node
   * - VRST, VTHR
     - reset level (also the n-well of the reset switch) and comparator threshold (n-well of the clamps)
   * - CMP, CMPB, ENL, PD, READ
     - phase and control inputs
   * - COL
     - follower output to the column sink
   * - DEC, READY
     - decision and comparator-resolved outputs
   * - VDD, VSS
     - supply; VSS is the substrate

How devices are drawn
---------------------

- The pair, the replica and their cascodes are each drawn as two parallel units of half the width,
  which LVS merges into the schematic's one device (w = 3.6 and w = 1, nf = 1).
- Dummies have gate, source, drain and body on VSS; LVS drops them.
- The tail resistors are straight segments in series, which LVS merges (l = 25 and 46 um).
- A MIM's top plate comes first in the schematic, as in the extraction.

Results
-------

Every figure below comes from the extracted core (Magic, capacitance only) of the layout of commit
94ff456 (input pair of 1.8 um2), in design runs of ``signoff sim`` at one corner each (``signoff sim
signoff/ricora.toml BENCH --corner C``, runs build/pair/p3_BENCH_CORNER and build/pair/t40c), with
figures of the layout of commit ddb2160 (pair of 1 um2) given where they compare. The ripple row
comes from ``signoff sim signoff/pixel_core.toml ripple`` on the layout of commit 8cd6c98. None of
them is yet from a whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Figure
     - Value
     - Command
   * - Size
     - 44.1 x 89.0 um (3,925 um2 as sign-off measures it; 3,917 um2 with the 1 um2 pair)
     - ``make layout``, ``signoff run ... --only drc,lvs``
   * - DRC, KLayout deck (sky130A_mr.drc) and Magic's full rules
     - 0 and 0
     - ``signoff run signoff/pixel_core.toml --only drc,lvs``
   * - LVS
     - match
     - ``signoff run signoff/pixel_core.toml --only drc,lvs``
   * - Wiring capacitance, all nets
     - 329 fF (327 fF with the 1 um2 pair, 340 fF with the longer tail resistors, 401 fF before the
       comparator was placed again)
     - ``signoff extract``, sum of the C lines
   * - Wiring on NODE
     - 7.8 fF (7.4 fF with the 1 um2 pair)
     - ``signoff extract``
   * - Decision time, CLK to DEC, tt / slow / fast (limit 30 ns)
     - 14.66 / 23.92 / 10.52 ns at 0.67 / 0.60 / 0.92 mV of overdrive (14.28 / 23.17 / 9.73 ns with
       the 1 um2 pair, 46.4 ns at slow with the longer tail resistors)
     - ``decision_time``
   * - Release after CLK, tt / slow / fast
     - 41.8 / 59.1 / 37.0 ns, a dead fraction of 0.042 / 0.059 / 0.037 (41.4 / 58.4 / 32.2 ns with
       the 1 um2 pair, 81.8 ns at slow with the longer tail resistors)
     - ``decision_time``
   * - Node capacitance at 85 C, tt / slow
     - 38.7 / 43.6 fF (read noise 96.1 / 104.4 e-; 38.8 / 44.0 fF with the 1 um2 pair)
     - ``noise``
   * - READ step, tt / slow / fast (limit 1 mV)
     - -0.40 / -0.69 / +0.69 mV as the row judges it (-0.37 to +0.10 / -0.66 to -0.11 / +0.46 to
       +0.73 mV with the 1 um2 pair)
     - ``readout``
   * - Supply power while integrating, tt (limit 1.8 uW)
     - 1.442 uW (1.442 uW with the 1 um2 pair, 1.439 uW with the longer tail resistors)
     - ``power``
   * - Threshold sigma, 40 seeds at tt (limit 8 mV)
     - 4.63 mV, mean 1052.0 mV (8.95 mV, mean 1060.9 mV, with the 1 um2 pair; see the failure
       notes)
     - ``threshold --samples 40``
   * - Ripple on the residue, tt / slow / fast (limit 2 mV)
     - 0.57 / 0.54 / 0.65 mV (layout of commit 8cd6c98, not run again)
     - ``ripple`` in signoff/pixel_core.toml
   * - Compare charge, tt / slow / fast (limits 0.1 mV and 1 pA)
     - spread 0.058 / 0.026 / 0.098 mV, clocked dark -0.028 / +0.023 / -0.028 pA (0.039 / 0.020 /
       0.063 mV with the 1 um2 pair)
     - ``compare_charge``
   * - Decision count, tt (limit 0)
     - 0 counts
     - ``decision``
   * - Bias settling and first decision after wake-up, slow (limits 5 us and 5 clocks)
     - 2.25 us and 2 clocks
     - ``startup``, ``wakeup``
   * - Planted fault node_via_missing
     - LVS fails (NODE lacks the switch's drain)
     - ``git apply`` on a copy, ``make layout``, ``signoff extract``
   * - Planted fault dec_cleared_by_precharge
     - decision_count 24 counts (run on a copy with the 1.8 um2 pair)
     - ``git apply`` on a copy, ``make layout``, ``decision``

Wiring capacitance of the comparator's nets, summed over the extraction's C lines of each net (fF),
before and after the comparator was placed again:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Before
     - After
   * - out_p, out_n, timer
     - 12.2, 11.5, 9.8
     - 7.9, 8.4, 5.7
   * - source, drain_p, drain_n, drain_r
     - 8.8, 9.0, 10.1, 5.8
     - 9.7, 10.0, 9.2, 5.0
   * - tail, tap, integrate
     - 12.7, 17.4, 15.0
     - 11.5, 17.3, 6.1
   * - detect, latch_clock_b, latch_clock
     - 17.1, 16.7, 15.8
     - 11.2, 4.4, 7.3
   * - latch_p, latch_n, low_p, low_n
     - 20.9, 19.7, 11.4, 11.3
     - 9.5, 11.0, 3.1, 2.9
   * - set_b, reset_b, hold, hold_b
     - 14.1, 12.5, 11.4, 12.6
     - 9.6, 7.6, 5.0, 10.8
   * - restore_b, fire, rstb
     - 11.3, 18.3, 21.4
     - 12.8, 10.1, 15.0
   * - CMP, CMPB
     - 15.3, 17.6
     - 12.8, 13.8

The decision time is met at every corner. At slow the preamplifier's integration takes most of it:
the common source falls to its working level, the timer falls until its detector trips, and the
latch, the SR latch and the DEC driver add about 4 ns. Both parts of the integration scale with the
tail current, so the tail resistors set the decision time. A quarter of their earlier length gives
about 3.4 times the current and brings the decision at slow from 46.4 to 23.2 ns and the release
from 81.8 to 58.4 ns. Shorter wiring alone did not reach 30 ns (33 ns with 0.3 of an earlier
placement's wiring on every comparator net).
The figure also moves by a few ns from run to run with where the walk lands against the threshold,
because the overdrive lies anywhere between zero and one step.

The larger tail current raised the threshold. Its mean over 8 seeds at tt was 1060.9 mV, 10 mV above
that of the longer tail, and at slow the node decided near 1054.8 mV, 7 mV higher than before.

The input pair sets the threshold sigma. At 1 um2 each it gave 8.95 mV over 40 seeds; at 1.8 um2
(w = 3.6, l = 0.5, two units of w = 1.8) it gives 4.63 mV, mean 1052.0 mV. The larger gate pulls NODE
down during each integration, so C_COMPENSATE grew from 1.1 to 1.8 um and C_NODE shrank from 3 to
2.4 um. A pair of 2 um2 put the compare spread at fast at 0.1005 mV, over its 0.1 mV limit.
