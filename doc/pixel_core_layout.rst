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

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Row
     - Contents, left to right
   * - 0
     - node capacitor C_NODE (3 x 3 um, NODE on its top plate) on its own, and C_COMPENSATE
   * - 1
     - input pair and timing replica as D A B R R B A D (A input on NODE, B input on VTHR, R replica,
       D dummies), the follower, then the compensation PMOS and the reset switch in the VRST n-well
   * - 2
     - cascodes as D A B R R B A D, the tail switch, the five clamps in the VTHR n-well
   * - 3
     - the matched MIMs C_OUT_P and C_OUT_N side by side, and C_TIMER, with room for two risers
       between each pair
   * - 4
     - PMOS on VDD: precharges, detectors, the StrongARM's reset and cross-coupled PMOS mirrored
       about one axis, clock and enable gates, low-threshold inverters
   * - 5
     - NMOS: the StrongARM's cross-coupled pair, input pair and tail mirrored about the tail, clock
       and enable gates, low-threshold inverters, set and reset requests
   * - 6, 7
     - PMOS and NMOS of the FIRE and restore gates, the SR latch, DEC and READY drivers, the reset
       driver and the READ inverters; READR's pull-up in its own VRST n-well
   * - 8
     - the tail resistors as one snake of 28 straight res_high_po segments, 0.35 um wide: 10 of 9.8 um
       for the upper part (98 um) and 18 of 10.1 um for the lower (182 um)

Each transistor's gate runs on metal1 into the channel on one side of its row and its source and
drain into the channel on the other. Every net has a metal2 track in each channel it reaches, and
a net on more than one track rises on metal3 beside its terminals. Capacitors reach their channel
on metal3, and their top plates come out on metal4.

NODE lies on one metal2 track in the channel under the node capacitor, between a VSS track and a
VRST track. It reaches the capacitor's top plate, both A gates, the reset switch's drain, the
follower's gate, the compensation gate and C_COMPENSATE. Only VSS stubs cross it, and no riser may
pass over it.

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

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Command
   * - Size
     - 41.3 x 86.6 um (3,583 um2 as sign-off measures it)
     - ``make layout``, ``signoff run ... --only drc,lvs``
   * - DRC, KLayout deck (sky130A_mr.drc)
     - 0
     - ``signoff run ... --only drc``
   * - DRC, Magic's full rules
     - 0
     - ``signoff run ... --only drc``
   * - LVS
     - 99 devices and 13 ports match
     - ``signoff run ... --only lvs``
   * - Wiring capacitance, all nets
     - 401 fF
     - ``signoff run ... --only pex``
   * - Wiring on NODE
     - 8.1 fF: 6.1 to VSS (1.7 of it inside the node MIM's own cell), 0.8 to VRST, 0.6 to VTHR,
       0.07 to VDD, none to CMP or the clocks
     - ``signoff extract ...``
   * - Wiring on out_p, out_n, timer
     - 12.2, 11.5, 9.8 fF
     - ``signoff extract ...``
   * - Planted fault node_via_missing
     - caught by lvs
     - ``signoff run ... --only faults``
   * - Ripple row on the extracted core (limit 2 mV)
     - 0.75 / 0.88 / 1.10 mV at tt / slow / fast
     - ``signoff run signoff/pixel_core.toml`` in the clean-clone CI run of commit 8f7b6ba

Size, wiring and the ripple row come from the clean-clone CI run of commit 8f7b6ba; the per-net wiring
figures come from the first drawing, before the node capacitor shrank to 3 um. The node carries about
7 fF more than the 1 fF that the schematic estimated, so the node MIM is 3 x 3 um. The comparator's
outputs and timer carry more wiring than their MIMs (about 8 and 3 fF), and out_p and out_n differ by
0.7 fF; on the extracted core the decision takes 31.5 to 40 ns at the typical corner, against 18 to 23
ns on the schematic, so that wiring is the next thing to shrink.
