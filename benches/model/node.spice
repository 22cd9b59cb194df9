* Model bench node and readout runs

* Static runs at the corner's temperature with the clock still (low, the comparator idle): C(V) of NODE,
* the follower's line and the column's lag, the replica junction's dark current, the READ step, and a
* 30 ms frame for the IP's leakage and the column creep onto NODE. The caller includes the header, the
* netlist, ricora_channel, the testbed, the photodiode and the standard cells ahead of this file.
* Prints 'name value' lines behind the word 'node:' for the bench.

* KLU breaks .noise and gave nothing here, so the small-signal runs use the Sparse solver.
.option sparse

.param read=0 vhold=1.25 rhold=1e18 rholdl=1e18 iac=0 vac=0 colstale=1
.param readdc=0 readon=0 tread=0.1u tfall=1 tframe=30m icharge=1n tcharge=1u
VSUPPLYSOURCE VSUPPLY 0 {vdd}
VCLK CLK_N 0 {vdd}
VEN EN_N 0 0
VPD PD_N 0 {vdd}
VREAD READ_N 0 pwl(0 {(1-readdc)*vdd} {tread} {(1-readdc)*vdd} {tread+1n} {(1-readon)*vdd} {tfall} {(1-readon)*vdd} {tfall+1n} {vdd})
VSAMPLE SAMPLE_N 0 pwl(0 {(1-readdc)*vdd} {tread} {(1-readdc)*vdd} {tread+1n} {(1-readon)*vdd} {tfall-20n} {(1-readon)*vdd} {tfall-19n} {vdd})
VRESET RESET_N 0 0

* photocurrent: AC for C(V), a 1 fC charge at the end of the 30 ms frame
IPH NODE 0 dc 0 ac {iac} pwl(0 0 {tframe} 0 {tframe+1n} {icharge} {tframe+tcharge} {icharge} {tframe+tcharge+1n} 0)

* hold of the node: direct (rhold), through a DC-only path (rholdl), or open (1e18 Ohm)
VHOLD HOLDS 0 dc {vhold} ac {vac}
RHOLD HOLDS NODE {rhold}
LHOLD HOLDS HOLDL 1e12
RHOLDL HOLDL NODE {rholdl}
.ic v(node)={vhold} v(col)={colstale}

* The latch holding DEC has no state of its own in an operating point; start it low, as before a READ.
.nodeset v(dec)=0

* The photodiode's own dark current, 3 to 6 pA at 85 C, would empty the node within the 30 ms frame; a
* copy of its junction at 1.25 V gives that current back to the node.
VCANCELBIAS CANCELBIAS 0 1.25
VCANCELSENSE CANCELBIAS CANCELJUNCTION 0
XCANCELJUNCTION 0 CANCELJUNCTION sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=9
FCANCEL 0 NODE VCANCELSENSE 1

.control
set num_threads=1
let pi = 3.14159265358979

* node capacitance at each level, switch open, comparator idle
echo "model node: C(V) of NODE"
alterparam rholdl = 1
alterparam iac = 1
foreach level 0.90 1.00 1.05 1.10 1.20 1.30 1.40 1.45 1.50
  alterparam vhold = $level
  reset
  ac lin 1 1e6 1e6
  let capacitance = 1/(2*pi*1e6*abs(v(node)))
  echo "node: capacitance $level $&capacitance"
end

* replica junction at mid-range
op
let junction = -i(v.xdark.vdark)
echo "node: junction_dark_current $&junction"

* follower line over the node's range, READ high and the sample switch closed
echo "model node: follower line"
alterparam iac = 0
alterparam rholdl = 1e18
alterparam rhold = 1
alterparam readdc = 1
alterparam readon = 1
reset
dc vhold 0.9 1.4505 0.01
let vnode = v(node)
let vcolumn = v(col)
let points = length(vnode)
let row = 0
while row < points
  let rownode = vnode[row]
  let rowcolumn = vcolumn[row]
  echo "node: line $&rownode $&rowcolumn"
  let row = row + 1
end

* lag of the column behind the node, from its phase at a low frequency
echo "model node: column lag"
alterparam vac = 1
foreach level 1.15 1.30
  alterparam vhold = $level
  reset
  ac lin 1 1e5 1e5
  let ratio = v(col)/v(node)
  let lag = -cph(ratio)/(2*pi*1e5)
  echo "node: lag $level $&lag"
end

* READ step at mid-range: the node from an initial condition, with READ and without
echo "model node: READ step"
alterparam vac = 0
alterparam readdc = 0
alterparam vhold = 1.45
reset
op
let colstale = v(col)
alterparam colstale = $&colstale
alterparam rhold = 1e15
alterparam vhold = 1.25
set simulated = 0
foreach readon 1 0
  alterparam readon = $readon
  reset
  tran 1n 1.65u 0 5n
  let step_node = -1
  meas tran step_node find v(node) at=1.6u
  if step_node < 0
    echo "Error: model node: no node level 1.6 us after READ"
  end
  echo "node: read_node $readon $&step_node"
  let simulated = $simulated + time[length(time)-1]*1e6
  set simulated = "$&simulated"
end

* 30 ms frame, READ high for the first 10 us, for the IP's leakage and the column creep
echo "model node: 30 ms frame with the clock still"
alterparam readdc = 1
alterparam readon = 1
alterparam tfall = 10u
reset
tran 1u 30.005m 0 20u
let creep_start = -1
let creep_end = -1
let creep_charged = -1
meas tran creep_start find v(node) at=10.5u
meas tran creep_end find v(node) at=29.999m
meas tran creep_charged find v(node) at=30.003m
if creep_start < 0 or creep_end < 0 or creep_charged < 0
  echo "Error: model node: the 30 ms frame gave no node level"
end
echo "node: creep 10.5e-6 $&creep_start"
echo "node: creep 29.999e-3 $&creep_end"
echo "node: charged 1e-15 $&creep_charged"
let simulated = $simulated + time[length(time)-1]*1e6
echo "node: simulated_us $&simulated"
.endc
