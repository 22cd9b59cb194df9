* Noise bench

.include lib/testbed.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU breaks .noise, so this deck goes back to the Sparse solver that the testbed's options replace.
.option sparse

* ngspice has no periodic noise, so this is an estimate from .noise at two static states:
* the reset switch closed (kTC), and the node held by a source with READ high (readout).
* Holding the node leaves out the photodiode's dark-current shot noise, which the model carries as its own term.
* The kit's pfet_g5v0d10v5 reset switch makes less channel noise in .noise than its conductance does: the
* node's noise power is about 0.88 of kT/C at every corner, where a resistor in its place gives kT/C. So kTC
* is the larger of the .noise figure and sqrt(kT C)/q of the node at the reset level, and both are printed.
* The switch is closed by power-down in the kTC run. With PD low, only the channel's forced reset (CLK high,
* EN low) closes it, and that state is static only with the comparator's latch at its balanced, metastable
* point: ngspice's operating point reaches it from .nodeset values at some corners and not at others.
.param pd=1 read=0 vhold=1.25 rhold=1e18 rholdl=1e18
VSUPPLYSOURCE VSUPPLY 0 {vdd}
VCLK CLK_N 0 {vdd}
VEN EN_N 0 0
VPD PD_N 0 {(1-pd)*vdd}
VREAD READ_N 0 {(1-read)*vdd}
VSAMPLE SAMPLE_N 0 0
VRESET RESET_N 0 0
IPH NODE 0 dc 0 ac 1

* measurement only: the follower current, from a copy of the column sink at the same gate and drain voltages
BSINKGATE SINKCOPYGATE 0 V = v(xdut.xsink.filter)
BCOLUMN COLUMNCOPY 0 V = v(xdut.xsink.sinkdrain)
XSINKCOPY SINKCOPY SINKCOPYGATE 0 0 sky130_fd_pr__nfet_01v8 w=7 l=4 as=2.03 ad=2.03 ps=14.58 pd=14.58 nf=1 $ the size of column_sink XM1
VSINKCOPY COLUMNCOPY SINKCOPY 0

* measurement only: the run's temperature
BTEMPERATURE TEMPERATURE 0 V = temper

* hold of the node: direct for the readout terms, through a DC-only path for the capacitance, open (1e18 Ohm) for kTC
VHOLD HOLDS 0 {vhold}
RHOLD HOLDS NODE {rhold}
LHOLD HOLDS HOLDL 1e12
RHOLDL HOLDL NODE {rholdl}

.control
set num_threads=1
set echarge = 1.602177e-19

* node capacitance, switch open and comparator idle
alterparam pd = 0
alterparam rholdl = 1
reset
ac lin 1 1e6 1e6
let cnode = 1/(2*3.14159265*1e6*abs(v(node)))
set cnode = "$&cnode"
let cnode_ff = cnode*1e15
echo "node_capacitance_ff = $&cnode_ff"

* kTC, switch closed by power-down
alterparam pd = 1
alterparam rholdl = 1e18
reset
op
let reset_level = v(node)
set reset_level = "$&reset_level"
let rstb = v(xdut.xcore.rstb)
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
echo "op_node_reset_v = $reset_level"
echo "op_rstb_reset_v = $&rstb"
if rstb > 0.1
  echo "Error: RSTB sits at $&rstb V in power-down, the reset switch is not closed"
end
if abs($reset_level - v(vrst)) > 0.01
  echo "Error: the node sits at $reset_level V with the switch closed, not at VRST $&v(vrst) V"
end
* C of this state: the closed switch is in parallel, so C comes from the imaginary part of the admittance
ac lin 1 1e6 1e6
let cstate = abs(imag(1/v(node)))/(2*3.14159265*1e6)
set cstate = "$&cstate"
let cstate_ff = cstate*1e15
echo "ktc_capacitance_ff = $&cstate_ff"
if cstate < 1e-15 or cstate > 1e-12
  echo "Error: the node's capacitance in the kTC state is $&cstate F"
end
noise v(node) iph dec 20 1 1e12
let ktc_noise_e = onoise_total*$cstate/$echarge
set ktc_noise_e = "$&ktc_noise_e"
echo "ktc_noise_e = $ktc_noise_e"

* node capacitance at the reset level, switch open and comparator idle
alterparam pd = 0
alterparam rholdl = 1
alterparam vhold = $reset_level
reset
op
if abs(v(node) - $reset_level) > 0.001
  echo "Error: the node sits at $&v(node) V, not at the reset level $reset_level V"
end
ac lin 1 1e6 1e6
let creset = 1/(2*3.14159265*1e6*abs(v(node)))
let creset_ff = creset*1e15
echo "node_capacitance_reset_ff = $&creset_ff"

* kT/C at the reset level and the run's temperature
let ktc_formula_e = sqrt(1.380649e-23*$kelvin*creset)/$echarge
set ktc_formula_e = "$&ktc_formula_e"
echo "ktc_formula_e = $ktc_formula_e"
set ktc_e = $ktc_noise_e
if $ktc_formula_e > $ktc_noise_e
  set ktc_e = $ktc_formula_e
end
echo "ktc_e = $ktc_e"
if $ktc_noise_e <= 0 or $ktc_formula_e <= 0
  echo "Error: kTC of $ktc_noise_e e- from .noise and $ktc_formula_e e- from kT/C"
end

* follower, sink and sample at three node levels
alterparam rholdl = 1e18
alterparam read = 1
alterparam rhold = 1
set follower_e = 0
foreach level 0.95 1.25 1.45
  alterparam vhold = $level
  reset
  op
  let vnode = v(node)
  let ifollower = i(vsinkcopy)*1e6
  set vsampled = "$&v(sampled)"
  echo "op_node_v = $&vnode"
  echo "op_sampled_v = $vsampled"
  echo "op_follower_ua = $&ifollower"
  if abs(vnode - $level) > 0.01
    echo "Error: the node sits at $&vnode V, not at the hold level $level V"
  end
  if ifollower < 0.5 or ifollower > 2
    echo "Error: the follower carries $&ifollower uA at $level V, outside 0.5 to 2 uA"
  end
  let upper = $level + 0.005
  alterparam vhold = $&upper
  reset
  op
  let gain = (v(sampled) - $vsampled)/0.005
  set gain = "$&gain"
  echo "follower_gain = $gain"
  if $gain < 0.5
    echo "Error: follower gain $gain at $level V, the follower is off"
  end
  alterparam vhold = $level
  reset
  noise v(sampled) iph dec 20 30 1e12
  let level_e = onoise_total/$gain*$cnode/$echarge
  echo "readout_e = $&level_e"
  if level_e > $follower_e
    set follower_e = "$&level_e"
  end
end
let read_noise_e = sqrt($ktc_e^2 + $follower_e^2)
echo "read_noise_e = $&read_noise_e"
rusage time
.endc
.end
