Ricora pixel channel: datasheet
===============================

Ricora is one pixel channel of a wide-dynamic-range machine-vision sensor, a hard SKY130 macro. Its
photodiode discharges an integrating node of about 39 fF from a reset level of 1.45 V toward a threshold
of 1.05 V. A clocked comparator checks the node at every rising edge of a 1 MHz clock; when the node has
reached the threshold it resets the node within the same clock, and the counter beside the channel
counts the reset. At the end of the frame you read two numbers from the counter, the number of resets
n and the clock of the last one t_last, and one voltage from the column, the residue. From these three
you get the photocurrent over more than 130 dB: the counts place it inside a narrow bound, and the
residue places it inside that bound.

Every figure in this datasheet names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. Run S1 is the whole sign-off (``signoff run`` on signoff/ricora.toml
and signoff/pixel_core.toml) in the clean-clone CI run of commit ae26c4a. Run W is ``make bin-edges`` on
the same drawn core (doc/crossings.rst).

.. image:: pixel_core_layout.png
   :width: 220

The pixel core (node capacitor, reset switch, comparator, reset driver and follower), drawn in Magic:
44.1 x 89.1 um.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 54

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - supply of the analog blocks, shared with the counter
   * - VRST
     - reference
     - 1.45 V
     - reset level of the node; n-well of the reset switch
   * - VTHR
     - reference
     - 1.05 V
     - comparator threshold
   * - CLK
     - input
     - VDD logic
     - 1 MHz reset clock
   * - EN
     - input
     - VDD logic
     - high integrates; low forces a reset at every clock
   * - PD
     - input
     - VDD logic
     - high powers the analog blocks down and holds the node in reset
   * - READ
     - input
     - VDD logic
     - turns the column sink on for readout
   * - NODE
     - analog
     - 0.90 to 1.45 V
     - integrating node, the photodiode's cathode
   * - COL
     - analog output
     - 0.2 to 0.9 V
     - column line, the follower's source; it follows NODE while READ turns the column sink on
   * - DEC
     - output
     - VDD logic
     - decision of the last rising edge, held until the next; the counter takes it

The counter (rtl/ricora_counter.sv) has a 15-bit frame timer, a 13-bit saturating reset counter n, a
15-bit t_last and an over-range flag.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 1 MHz
   * - Frame
     - up to 30 ms (30,000 clocks)
   * - VRST, VTHR
     - 1.45 V and 1.05 V, each from a source of 1 kOhm or less, with 1 pF or more to VSS
   * - Column load
     - 1 pF of column wire and a sample capacitor behind a transmission gate

One channel draws the currents below from the references in the dark, averaged over five clocks of
compares (model bench, run S1; a positive current flows out of the reference into the channel). An array
loads each reference with the sum over its channels. VRST also carries the photocurrent itself, which
each reset draws back from it.

.. list-table::
   :header-rows: 1

   * - Reference
     - tt
     - slow
     - fast
   * - VRST
     - -0.6 pA
     - -4 pA
     - 24 pA
   * - VTHR
     - 12.2 nA
     - 18.8 nA
     - -12.4 nA

The VTHR current changes sign from corner to corner, and at fast the channel returns current into VTHR.
It most likely comes from the comparator, which clamps its pair's common source and drains to VTHR
whenever its tail is off; no run has separated it.

A frame
-------

1. Hold EN low for at least one clock. Every clock then forces a reset, so the node starts the frame
   near VRST. A forced reset does not wait for a decision, so it releases the node earlier than a
   self-reset does and a little lower (see Counts near a bin's edges).
2. Raise EN. It is taken at the next rising edge of CLK; the counter clears its timer, n and t_last.
3. The node integrates. At each rising edge the comparator compares the node with VTHR; when the node
   has reached VTHR, the comparator decides 18 to 46 ns after the edge, by corner, the reset switch
   closes at once and opens again 45 to 81 ns after the edge (decision_time bench, run S1), and the
   counter adds one to n at the falling edge and stores the clock in t_last.
4. Raise READ at least 3.5 clocks before the frame's last rising edge tint. The column sink turns on
   and COL settles to the follower's copy of the node.
5. Sample COL just before edge tint, while the comparator is idle, and read n, t_last and the
   over-range flag from the counter.

The counter saturates at n = 8191, t_last stops with it and the over-range flag is raised: light brighter
than 4 clocks a reset can reach that within a 30 ms frame.

The readout
-----------

COL is the follower's source. READ turns on the column sink, about 1 uA from the bias cell, and COL
then follows NODE with a gain of 0.87 and an offset of about -0.5 V, linear within 0.3 % of its span
from NODE 0.90 to 1.45 V (readout bench, run S1). COL settles within the 3.5 clocks between READ and the
sample, and the model bench measures a lag of about 89 ns. Turning the sink on would take charge from NODE through the follower's channel; a PMOS overlap on NODE gives it back, and what
remains, within 1 mV, is the READ step that the estimate removes. Load COL with the column wire and a
sample capacitor behind a transmission gate, as the benches do (1 pF and a 16 x 16 um MIM).

The follower has no select switch, so it stays on COL while READ is low. On a column shared by several
channels COL would follow the highest node of the column, so each channel needs a column of its own.

The estimate
------------

With k = t_last/n clocks a reset, the photocurrent lies between Qthr/((k - d_c) T) and
Qthr/((k - 1 - d_c) T), where T is the clock period, Qthr the threshold charge of the node and d_c the
counts' dead time in clocks: each interval integrates from the release of the reset switch, d after its
edge, and the node trips at the first edge at which the comparator finds that it has taken Qthr. The
comparator takes the node's level a short aperture after the edge, so d_c is d less that aperture. The residue places the current inside that
bound. The node has integrated since the last release, from the reset level V_R that the release left
on it down to the level V_node that the column shows at the sample, so

    I = Q(V_R to V_node) / ((tint - t_last - d') T),    Q(V_R to V_node) = C (V_R - V_node)

where C is the node's capacitance over that span (the node's C(V) grows as the node falls, so the
charge is the integral of C(V) from V_node to V_R), and d' is d plus the column's lag behind the node
and the sample's lead before tint, in clocks. V_R is the node's level just after a release, not VRST: the release leaves the node
1.4585 to 1.4663 V by corner, 8.5 to 16.3 mV above VRST (model bench, run S1), more than a one-clock
residue at k = 40. With no reset in the frame, t_last is 0 and the interval runs from the release of the
last forced reset before EN.

The estimate bench forms the charge in one step. A calibration run at the corner discharges the node at a
known current from a self-reset's release, with READ high, and gives a table of charge against the column
level: at each column level read at the frames' quiet phase of the clock, the charge is the current times
the time since the release, less the column's lag. The table's zero is therefore the reset level at a
release, and it carries C(V) of the node and the follower's line together. For a frame the bench looks up
the charge at the sampled column level, removes the READ step where READ rose after the last reset, and
divides by (tint - t_last - d') T, with d taken from the release of the table's own interval. The
camera's estimator then clamps the result into the bound and subtracts the dark current and the compare
charge measured for the corner.

You calibrate, for your process corner and temperature:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - What it is
   * - Qthr
     - charge from a self-reset's release to the comparator's trip
   * - d
     - release of the reset switch after its edge, in clocks
   * - d_c
     - the counts' dead time, d less the comparator's aperture, in clocks; for the bound
   * - d'
     - d plus the column's lag and the sample's lead before tint, in clocks; for the residue
   * - V_R
     - the node's reset level just after a self-reset's release
   * - Charge against column level
     - C(V) of the node and the follower's line from V_R down, or one table of both
   * - READ step
     - charge that turning the column sink on takes from the node
   * - Dark current and compare charge
     - the junction's dark current and the clocked dark current of the comparator

The model bench prints each of them for the sign-off corners, and the estimate bench takes its own
table, d' and READ step in the run that judges its frames.

Counts near a bin's edges
-------------------------

The node integrates from the release and trips at the first edge at which the comparator finds Qthr, so
where Qthr/(I T) lies within d_c under a whole number of clocks k, each reset takes k + 1 clocks. There n
falls short of floor(tint/ceil(Qthr/(I T))) by up to n/(k + 1): 40 resets against 50 in 200 clocks at the
k = 4 bin's lower edge. The bound with d_c holds throughout. The band at k = 4:

.. list-table::
   :header-rows: 1

   * - Corner
     - d_c, edge sweep (run W)
     - d_c, model bench (run S1)
     - Band, lowest part of the k = 4 bin (run W)
   * - tt
     - 0.034 clocks
     - 0.035 clocks
     - 2.6 %
   * - slow
     - 0.050 clocks
     - 0.040 clocks
     - 3.8 %
   * - fast
     - 0.026 clocks
     - 0.021 clocks
     - 1.9 %

The two measures differ by the resolution of each search and by intervals that alternate near the edge.
The frame's first interval starts at the forced reset, which releases earlier than a self-reset and 0.5 to
1.6 mV lower, so in part of that band the first reset takes k clocks and the later ones k + 1. The
per-frame model carries both, and it matches the transistors within 0 counts and 0.84 % of full scale in a
frame inside the band, in a mid-bin frame and in a frame with no reset at every corner (model_count and
model_residue rows, run S1). The estimate bench's bound takes the release d, so near a bin's lower edge its
low end stands up to (d - d_c)/k too high (0.5 % at k = 4, tt).

How a camera uses it
--------------------

Each channel has a column of its own. For each channel you take n, t_last and the over-range flag from
the counter and one sample of COL, and you form the estimate above. Below one reset a frame (n = 0) the
residue alone carries the light, so the low end of the range is the read noise: kTC of the frame's first
reset and the noise of the follower, the sink and the sample. Above it, the counts extend the range to 4
clocks a reset, and the residue keeps the estimate inside its bound. Calibrate per corner: the model
bench prints each calibration term.

Curves
------

The curves come from the per-frame model with the parameters that the model bench measured on the
extracted core at each corner in run S1, over whole 30 ms frames. scripts/datasheet_curves.py draws them
from the model bench's parameter files:
``python3 scripts/datasheet_curves.py doc build/signoff/ricora/spec/model/*/model_parameters.json``.
The estimate is shown with every measured correction applied, so it lies on the photocurrent; the bound
is that of the counts. The SNR counts the threshold's offset at 6.5 mV, the bound that the threshold
spread row holds at each corner (5.76, 6.04 and 5.89 mV measured at tt, slow and fast); at 85 C (fast) the
junction's dark current, 5.7 pA, dominates the low end. The read noise is a .noise estimate at 85 C, kTC
of one reset (the larger of .noise and kT/C) and the readout's three parts.

.. image:: datasheet_estimate.png
   :width: 420

.. image:: datasheet_snr.png
   :width: 420

.. image:: datasheet_read_noise.png
   :width: 420

Electrical characteristics
--------------------------

Minimum and maximum are over the three sign-off corners, typical is the typical corner:

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - slow
     - ss
     - 1.62 V
     - -20 C
     - high
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - fast
     - ff
     - 1.98 V
     - 85 C
     - low

Every figure comes from run S1 unless the last column says otherwise. "Extracted" means the pixel core as its Magic extraction (capacitance only) with the column
sink, phase generator and bias cell as schematics around it; "model" means the per-frame model with the
parameters that the model bench measured on that same netlist at the corner.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Dynamic range, 4 clocks a reset down to the read-noise floor, 30 ms
     - 137.1
     - 137.6
     - 138.0
     - dB
     - model (dynamic_range row)
   * - Dynamic range down to the model's own noise at zero photocurrent (dark current, its resets and
       their offset included)
     - 91.8
     - 136.2
     - 137.7
     - dB
     - model; the least at fast, 85 C, where the dark current forces 12 resets a frame
   * - Least SNR from 1 to 100 wells
     - 13.6
     - 35.4
     - 35.4
     - dB
     - model, threshold sigma at the 6.5 mV bound of the spread rows (stretch row, not met)
   * - Threshold charge Qthr
     - 14.07
     - 16.07
     - 18.30
     - fC
     - extracted, model bench (87,800 to 114,200 e-); the count bench takes its own, within 0.4 %
   * - Node capacitance, comparator idle
     -
     - 39.3
     - 44.5
     - fF
     - extracted, noise bench at 85 C (node_capacitance rows)
   * - Reset level of NODE after a self-reset's release (VRST = 1.45 V)
     - 1.4585
     - 1.4620
     - 1.4663
     - V
     - extracted, model bench
   * - Release d of a self-reset after its edge
     - 0.0445
     - 0.0539
     - 0.0759
     - clocks
     - extracted, model bench
   * - Counts' dead time d_c, the release less the comparator's aperture
     - 0.0209
     - 0.0354
     - 0.0403
     - clocks
     - extracted, model bench, from edge probes at the k = 4 bin's lower edge
   * - Release of a forced reset after its edge
     - 0.0322
     - 0.0360
     - 0.0505
     - clocks
     - extracted, model bench
   * - Release delay d with the column's lag (d' less the sample's lead)
     - 0.1425
     - 0.1425
     - 0.1561
     - clocks
     - extracted, model bench
   * - kTC of one reset, 85 C
     - 82.1
     - 87.3
     - 92.7
     - e- rms
     - extracted, the larger of .noise (77.4 to 87.2 e-) and sqrt(kT C)/q at the reset level
   * - Read noise at NODE, kTC and readout, 85 C
     - 92.4
     - 99.5
     - 107.6
     - e- rms
     - extracted, .noise estimate and kT/C (read_noise row)
   * - Reset threshold sigma, 40 seeds at tt, 20 at slow and fast
     - 5.76
     - 5.76
     - 6.04
     - mV
     - extracted (threshold_sigma row at tt; threshold_sigma_slow and _fast rows: 6.04 and 5.89 mV)
   * - Decision time, CLK to DEC at under 1 mV of overdrive
     - 18.1
     - 29.3
     - 45.7
     - ns
     - extracted (decision_time row; not met at slow)
   * - Estimate inside its reset bound, least margin
     - 10.6
     - 44.1
     - 44.1
     - % of bound
     - extracted, mid-bin frames at k = 10 and 40 (estimate row); least at fast
   * - Resets in 200 clocks against the formula, k = 4 and 40
     - 0
     - 0
     - 0
     - counts
     - extracted (count rows)
   * - Supply power while integrating, 4 clocks a reset
     -
     - 1.439
     -
     - uW
     - extracted (power row)
   * - Power-down current
     -
     -
     - 11.7
     - nA
     - extracted, fast (powerdown row)
   * - Bias start-up, supply ramp or PD release
     - 1.95
     - 1.95
     - 2.25
     - us
     - schematic bias cell (startup row)
   * - Bias loop phase margin
     - 59.9
     - 59.9
     - 70.0
     - degrees
     - schematic bias cell (bias_stability row)
   * - Residue shift from 50 mV of 1 MHz supply ripple
     - 0.45
     - 0.73
     - 0.73
     - mV
     - extracted (ripple row); 1.18 mV at fast in the pixel_core configuration
   * - Follower gain, COL against NODE, 0.90 to 1.45 V
     - 0.8655
     - 0.8700
     - 0.8719
     -
     - extracted, model bench
   * - Readout linearity over 0.90 to 1.45 V
     -
     - 0.26
     - 0.29
     - % of span
     - extracted (readout_linearity row)
   * - Column above the sink's knee at NODE 0.90 V
     - 55.9
     - 111.1
     - 169.9
     - mV
     - extracted (readout_saturation row)
   * - READ step on NODE
     - -0.65
     - -0.34
     - 0.74
     - mV
     - extracted, worst of three node levels (read_step row)
   * - Photodiode junction's dark current
     - 0.0013
     - 0.0147
     - 5.72
     - pA
     - kit model of the bench photodiode, model bench
   * - Clocked dark current of the comparator
     - -0.030
     - -0.030
     - -0.013
     - pA
     - extracted (clocked_dark row)
   * - IP leakage onto NODE, 85 C
     -
     -
     - -4.4
     - fA
     - extracted, fast (node_leakage row)
   * - Pixel core area
     -
     - 3,939
     -
     - um2
     - layout (44.1 x 89.1 um)
   * - Counter after routing, sky130hd
     -
     - 206
     -
     - cells
     - flow bench: 2,542 um2 of cells in a 6,495 um2 core; setup slack 296.3 ns and hold slack 0.24 ns at the
       slow and fast corners with a 5 % derate, no route violation

At the crossings of the ranges outside the three corners (doc/crossings.rst, run D2, extracted core) the
decision time at one walk step of overdrive reaches 34.6 ns at ss, 1.62 V, -20 C with low passives and
31.7 ns at tt, 1.98 V, -20 C, and the READ step reaches -1.25 mV at the first of them. The other rows
hold there.
