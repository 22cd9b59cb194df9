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
       model, as the review of the plan asks.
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
       to about 4 mV, still above the 1 mV that the plan allows; it stays in the pending list.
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
     - Not mended yet; it stands in the pending list.
