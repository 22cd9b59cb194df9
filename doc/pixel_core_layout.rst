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
     - node capacitor C_NODE (3 x 3 um, NODE on its top plate) on its own, and C_COMPENSATE, both over
       the input pair
   * - 1
     - input pair and timing replica as D A B R R B A D (A input on NODE, B input on VTHR, R replica,
       D dummies), the follower, then the compensation PMOS in a VRST n-well and, 2.6 um on, the
       thick-oxide reset switch in a VRST n-well of its own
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
     - the tail resistors as one snake of 28 straight res_high_po segments, 0.35 um wide: 10 of 9.8 um
       for the upper part (98 um) and 18 of 10.1 um for the lower (182 um)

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
  which LVS merges into the schematic's one device (w = 2 and w = 1, nf = 1).
- Dummies have gate, source, drain and body on VSS; LVS drops them.
- The tail resistors are straight segments in series, which LVS merges (l = 98 and 182 um).
- A MIM's top plate comes first in the schematic, as in the extraction.

Results
-------

Every row that the whole sign-off run judges on the drawn core (decision time, decision count, node
capacitance, READ step, power, threshold sigma, ripple in both configurations, compare spread and clocked
dark current) stands in the README's results table, from the clean-clone CI run of commit ae26c4a. The
table below gives only what the layout adds to it. Every figure comes from the extracted core (Magic,
capacitance only) and names its run. A design run is one ``signoff sim`` at one corner on the layout of
the commit named.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Figure
     - Value and run
     - Command
   * - Size
     - 44.1 x 89.1 um (3,939 um2 as sign-off measures it), layout of commit ae26c4a
     - ``make layout``, ``signoff run ... --only drc,lvs``
   * - DRC, KLayout deck (sky130A_mr.drc) and Magic's full rules
     - 0 and 0, clean-clone CI run of commit ae26c4a
     - ``signoff run signoff/pixel_core.toml --only drc,lvs``
   * - LVS
     - match, clean-clone CI run of commit ae26c4a
     - ``signoff run signoff/pixel_core.toml --only drc,lvs``
   * - Wiring capacitance, all nets
     - 342 fF, netlist of the clean-clone CI run of commit ae26c4a
     - ``signoff extract``, sum of the C lines
   * - Wiring on NODE
     - 7.9 fF, netlist of the clean-clone CI run of commit ae26c4a
     - ``signoff extract``
   * - Overdrive of the decision time's walk, tt / slow / fast
     - 0.66 / 0.58 / 0.91 mV, clean-clone CI run of commit ae26c4a
     - ``decision_time``
   * - Release after CLK, tt / slow / fast
     - 56.4 / 80.9 / 44.6 ns, a dead fraction of 0.056 / 0.081 / 0.045, clean-clone CI run of commit
       ae26c4a
     - ``decision_time``
   * - Decision time with the thin-oxide switch, tt / slow / fast
     - 28.7 / 46.4 / 18.5 ns, release 55.8 / 81.8 / 45.0 ns, clean-clone CI run of commit e13d47c
     - ``decision_time``
   * - Planted fault node_via_missing
     - LVS fails (NODE lacks the switch's drain), design run on the layout of commit 8cd6c98
     - ``git apply`` on a copy, ``make layout``, ``signoff extract``
   * - Planted fault dec_cleared_by_precharge
     - decision_count 24 counts at tt, design run on the layout of commit 8cd6c98
     - ``git apply`` on a copy, ``make layout``, ``decision``

Placing the comparator again shortened most of its nets. The table gives the wiring capacitance of
each comparator net, summed over the extraction's C lines of that net (fF), before the comparator was
placed again and after it, on the layout of commit 8cd6c98 with the earlier thin-oxide reset switch. In
design runs on those two layouts, before the benches ran with gmin at 1e-15, the decision time fell from
36.6 to 29.2 ns at tt and from 58.9 to 51.2 ns at slow, and the wiring of all nets from 401 to 340 fF.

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

The decision time is met at tt and fast but not at slow, where its 30 ns budget is set. At slow the
integration takes most of it: the pair's common source needs about 12 ns to fall from VTHR to its
working level, and the timer then falls for about 30 ns before the detector trips. A design run with
the wiring of every comparator net, FIRE, RSTB, CMP, CMPB, DEC and READY scaled to 0.3 of an earlier
placement's, 3 to 5 fF a net, still gave 33 ns at slow, so shorter wiring alone does not bring the
slow corner to 30 ns.
The figure also moves by a few ns from run to run with where the walk lands against the threshold,
because the overdrive lies anywhere between zero and one step.

The threshold's mean moved with the wiring, from 12 mV above VTHR to about 4 mV below it at tt (design
runs of the threshold bench over 8 seeds on the same two layouts).
