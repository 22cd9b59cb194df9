* Readout bench

.include lib/testbed.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Two parts. A DC sweep of the node from 0.90 to 1.45 V with READ high and the sample switch closed
* gives the follower's gain, the column level, the linearity and the sink's saturation. Short
* transients give the READ step at three node levels: the node is set by an initial condition only,
* so at the moment READ rises it is held by nothing but its own capacitance, and its difference with
* and without READ is read 1.5 clocks later. The column starts where the reset level left it. The clock stands still (low, the comparator idle as at
* the frame's sample); a running clock and a 22 mV/us photocurrent ramp moved the step by under
* 0.1 mV in design runs at the slow corner.
.param vhold=1.25 rhold=1 readdc=1 readon=1 tread=0.1u colstale=1
VSUPPLYSOURCE VSUPPLY 0 {vdd}
VCLK CLK_N 0 {vdd}
VEN EN_N 0 0
VPD PD_N 0 {vdd}
VREAD READ_N 0 pwl(0 {(1-readdc)*vdd} {tread} {(1-readdc)*vdd} {tread+1n} {(1-readon)*vdd})
VSAMPLE SAMPLE_N 0 pwl(0 {(1-readdc)*vdd} {tread} {(1-readdc)*vdd} {tread+1n} {(1-readon)*vdd})
VRESET RESET_N 0 0
IPH NODE 0 0

* node hold: 1 Ohm for the sweep, open for the READ step, whose node starts from .ic
* A 1e12 H hold made the step swing by 3 mV with the time step; the initial condition does not.
VHOLD HOLDS 0 {vhold}
RHOLD HOLDS NODE {rhold}
.ic v(node)={vhold} v(col)={colstale}

* The latch holding DEC has no state of its own in an operating point; start it low, as before a READ.
.nodeset v(dec)=0

* measurement only: copies of the column sink block, always on, on the channel's VBR: one at the
* column's level and two far above its knee, and one whose column is swept alone for the knee
BSINKBIAS SINKBIAS 0 V = v(xdut.vbr)
BSINKCOLUMN SINKCOLUMN 0 V = v(col)
XSINKCOPY SINKCOPY VDRIVE SINKBIAS VDRIVE 0 column_sink
VSINKCOPY SINKCOLUMN SINKCOPY 0
VSINKLOWER SINKLOWER 0 0.5
XSINKLOWER SINKLOWER VDRIVE SINKBIAS VDRIVE 0 column_sink
VSINKUPPER SINKUPPER 0 0.6
XSINKUPPER SINKUPPER VDRIVE SINKBIAS VDRIVE 0 column_sink
VSINKKNEE SINKKNEE 0 0.6
XSINKKNEE SINKKNEE VDRIVE SINKBIAS VDRIVE 0 column_sink

.control
set num_threads=1
set failures = 0

* sweep of the node over its range
echo "readout: DC sweep of the node from 0.90 to 1.45 V, READ high"
dc vhold 0.9 1.4505 0.01
let vnode = v(node)
let vcolumn = v(sampled)
let points = length(vnode)
if points < 56
  echo "Error: the sweep has $&points points, not 56"
  set failures = 1
end
let gain = deriv(vcolumn)
let readout_gain_min = vecmin(gain)
let readout_gain_max = vecmax(gain)
let row = 0
while row < points
  let rownode = vnode[row]
  let rowcolumn = vcolumn[row]
  let rowgain = gain[row]
  echo "readout: NODE $&rownode V, COL $&rowcolumn V, gain $&rowgain"
  let row = row + 5
end
let columnlow = vcolumn[0]
let columnhigh = vcolumn[55]
echo "readout_col_low_v = $&columnlow"
echo "readout_col_high_v = $&columnhigh"
echo "readout_gain_min = $&readout_gain_min"
echo "readout_gain_max = $&readout_gain_max"

* least-squares line and worst deviation from it
let xmean = mean(vnode)
let ymean = mean(vcolumn)
let slope = mean((vnode - xmean)*(vcolumn - ymean))/mean((vnode - xmean)^2)
let deviation = vcolumn - ymean - slope*(vnode - xmean)
let deviation_mv = 1000*vecmax(abs(deviation))
let span = vcolumn[55] - vcolumn[0]
let deviation_pct = 100*vecmax(abs(deviation))/span
echo "readout_line_gain = $&slope"
echo "readout_linearity_mv = $&deviation_mv"
echo "readout_linearity_pct = $&deviation_pct"

* sink current and its loss against the saturated line through 0.5 and 0.6 V of column
let drain = v(col)
let isink = i(vsinkcopy)
let iline = -i(vsinklower) + (-i(vsinkupper) + i(vsinklower))*(drain - 0.5)/0.1
let loss_pct = 100*(1 - isink/iline)
let readout_sink_ua = 1e6*isink[35]
let readout_sink_loss_pct = vecmax(loss_pct)
echo "readout_sink_ua = $&readout_sink_ua"
let drainlow = drain[0]
echo "readout_sink_column_low_v = $&drainlow"
echo "readout_sink_loss_pct = $&readout_sink_loss_pct"
set lossworst = "$&readout_sink_loss_pct"
set drainlow = "$&drainlow"

* knee: the column level under which the sink loses 1% against its saturated line
echo "readout: knee of the column sink, its column swept from 0 to 0.6 V"
dc vsinkknee 0 0.6 0.005
let kneedrain = v(sinkknee)
let kneecurrent = -i(vsinkknee)
let kneelast = length(kneedrain) - 1
let kneeline = kneecurrent[kneelast - 20] + (kneecurrent[kneelast] - kneecurrent[kneelast - 20])*(kneedrain - kneedrain[kneelast - 20])/(kneedrain[kneelast] - kneedrain[kneelast - 20])
let kneeloss = 100*(1 - kneecurrent/kneeline)
let knee = 0
let kneeindex = 1
while kneeindex <= kneelast
  if kneeloss[kneeindex] > 1
    let knee = kneedrain[kneeindex]
  end
  let kneeindex = kneeindex + 1
end
let readout_sink_margin_mv = 1000*($drainlow - knee)
echo "readout_sink_knee_v = $&knee"
echo "readout_sink_margin_mv = $&readout_sink_margin_mv"
if $lossworst > 1
  echo "Error: the sink leaves saturation inside the range, losing $lossworst % of its current"
  set failures = 1
end

* READ step at three node levels
* Between READs the follower can only pull COL up, so it stays where the reset level left it while
* the node falls; the column starts there, from an operating point at VRST with READ low.
alterparam readdc = 0
alterparam vhold = 1.45
reset
op
let colstale = v(col)
set colstale = "$&colstale"
echo "read_step_column_start_v = $colstale"
alterparam colstale = $colstale
alterparam rhold = 1e15
set read_step_worst = 0
set simulated = 0
set index = 1
foreach level 1.10 1.25 1.40
  echo "readout: READ step at $level V, with READ and without"
  alterparam vhold = $level
  alterparam readon = 1
  reset
  tran 1n 1.65u 0 5n
  meas tran nodeatread find v(node) at=0.099u
  meas tran nodewithread find v(node) at=1.6u
  meas tran rstblowest min v(xdut.xcore.rstb)
  meas tran columnread find v(col) at=1.6u
  meas tran supplyend find v(vdd) at=1.6u
  set nodeatread = "$&nodeatread"
  set nodewithread = "$&nodewithread"
  set columnread = "$&columnread"
  let rstbfloor = supplyend - 0.1
  if rstblowest < rstbfloor
    echo "Error: the reset switch's gate fell to $&rstblowest V in the READ run"
    set failures = 1
  end
  alterparam readon = 0
  reset
  tran 1n 1.65u 0 5n
  meas tran nodewithoutread find v(node) at=1.6u
  let stepmv = ($nodewithread - nodewithoutread)*1000
  echo "read_step_level_v_$index = $nodeatread"
  echo "read_step_column_v_$index = $columnread"
  echo "read_step_mv_$index = $&stepmv"
  if abs(stepmv) > abs($read_step_worst)
    set read_step_worst = "$&stepmv"
  end
  let next = $index + 1
  set index = "$&next"
  let simulated = $simulated + 3.3
  set simulated = "$&simulated"
end
echo "read_step_mv = $read_step_worst"
echo "simulated_us = $simulated"
if $failures > 0
  echo "Error: the readout bench failed"
end
.endc
.end
