* Column creep bench

.include lib/testbed.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* With READ low the column floats, and the follower lifts it in subthreshold for the rest of the frame;
* the follower's gate capacitance passes part of that lift to NODE. Two runs of a 30 ms frame with the
* clock still (the comparator idle) and no photocurrent: one with READ high for the first 10 us, as a
* read leaves the column, and one with READ low throughout, whose column starts at its own operating
* point. NODE starts at 1.25 V from an initial condition. The difference of the two runs' drift of NODE
* after READ falls is the creep; a 1 fC charge at the end of each run gives the node capacitance that turns it into a current.
.param readon=1 tread=10u tframe=30m tcharge=1u icharge=1n
VSUPPLYSOURCE VSUPPLY 0 {vdd}
VCLK CLK_N 0 {vdd}
VEN EN_N 0 0
VPD PD_N 0 {vdd}
VREAD READ_N 0 pwl(0 {(1-readon)*vdd} {tread} {(1-readon)*vdd} {tread+1n} {vdd})
VSAMPLE SAMPLE_N 0 pwl(0 {(1-readon)*vdd} {tread-20n} {(1-readon)*vdd} {tread-19n} {vdd})
VRESET RESET_N 0 0
IPH NODE 0 pwl(0 0 {tframe} 0 {tframe+1n} {icharge} {tframe+tcharge} {icharge} {tframe+tcharge+1n} 0)

* The photodiode's own dark current, 3 to 6 pA at 85 C, would empty the node within the frame; a copy of
* its junction at 1.25 V gives that current back to the node, so that NODE stays in its range.
VCANCELBIAS CANCELBIAS 0 1.25
VCANCELSENSE CANCELBIAS CANCELJUNCTION 0
XCANCELJUNCTION 0 CANCELJUNCTION sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=9
FCANCEL 0 NODE VCANCELSENSE 1
.ic v(node)=1.25

* The latch holding DEC has no state of its own in an operating point; start it low, as before a READ.
.nodeset v(dec)=0

.control
set num_threads=1
save v(node)
* drift of NODE from just after READ falls to just before the 1 fC charge; kept as variables, since
* each analysis makes a new plot and leaves the vectors of the last behind
set from = 10.5e-6
set to = 29.999e-3
foreach readon 1 0
  alterparam readon = $readon
  reset
  echo "column creep: 30 ms frame, READ high for the first 10 us: $readon"
  tran 1u 30.005m 0 20u
  * node at the frame's end, and the step of the 1 fC charge after it
  meas tran vend find v(node) at=$to
  meas tran vcharged find v(node) at=30.003m
  meas tran vstart find v(node) at=$from
  if vcharged >= vend
    echo "Error: the 1 fC charge did not lower the node"
  end
  let capacitance = 1e-15/(vend - vcharged)
  let drift = vend - vstart
  set capacitance_$readon = "$&capacitance"
  set drift_$readon = "$&drift"
end
* creep: the node's drift after READ falls, against the run whose column never moved
let window = $to - $from
let creep_mv = 1000*($drift_1 - $drift_0)
let node_capacitance_ff = 1e15*$capacitance_1
let column_creep_fa = -1e15*$capacitance_1*($drift_1 - $drift_0)/window
* current of the IP onto NODE without the creep: the node's own drift, the photodiode's given back
let leakage_fa = -1e15*$capacitance_0*$drift_0/window
echo "creep_mv = $&creep_mv"
echo "creep_node_capacitance_ff = $&node_capacitance_ff"
echo "column_creep_fa = $&column_creep_fa"
echo "ip_leakage_fa = $&leakage_fa"
let spread = abs($capacitance_1 - $capacitance_0)/$capacitance_0
if spread > 0.05
  echo "Error: the two runs give node capacitances that differ by more than 5 %"
end
echo "simulated_us = 60010"
rusage time
.endc
.end
