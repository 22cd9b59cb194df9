* Model bench noise runs

* ngspice has no periodic noise, so these are estimates from .noise at two static states, as the noise
* bench makes them at 85 C: the reset switch closed (kTC), and the node held by a source with READ high
* (follower, sink and sample, each device's part listed). The caller includes a header at 85 C, the
* netlist, ricora_channel, the testbed, the photodiode and the standard cells ahead of this file.
* Prints 'name value' lines behind the word 'noise:', and the integrated noise of every source.
* The kit's pfet_g5v0d10v5 reset switch makes less channel noise in .noise than its conductance does, so
* the kTC run prints the capacitance that converts it and the node's capacitance at the reset level, for
* kT/C beside it. The switch is closed by power-down: with PD low, the forced reset's state is static only
* with the comparator's latch at its metastable point, which the operating point does not reliably reach.

* KLU breaks .noise, so this deck goes back to the Sparse solver that the testbed's options replace.
.option sparse

.param pd=1 read=0 vhold=1.25 rhold=1e18 rholdl=1e18
VSUPPLYSOURCE VSUPPLY 0 {vdd}
VCLK CLK_N 0 {vdd}
VEN EN_N 0 0
VPD PD_N 0 {(1-pd)*vdd}
VREAD READ_N 0 {(1-read)*vdd}
VSAMPLE SAMPLE_N 0 0
VRESET RESET_N 0 0
IPH NODE 0 dc 0 ac 1

* measurement only: the run's temperature
BTEMPERATURE TEMPERATURE 0 V = temper

* hold of the node: direct for the readout terms, through a DC-only path for the capacitance, open for kTC
VHOLD HOLDS 0 {vhold}
RHOLD HOLDS NODE {rhold}
LHOLD HOLDS HOLDL 1e12
RHOLDL HOLDL NODE {rholdl}

.control
set num_threads=1
let pi = 3.14159265358979

* node capacitance at mid-range, switch open and comparator idle
echo "model noise: node capacitance at 1.25 V"
alterparam pd = 0
alterparam rholdl = 1
reset
ac lin 1 1e6 1e6
let cnode = 1/(2*pi*1e6*abs(v(node)))
echo "noise: capacitance $&cnode"

* kTC, switch closed by power-down
echo "model noise: kTC with the switch closed"
alterparam pd = 1
alterparam rholdl = 1e18
reset
op
let reset_level = v(node)
set reset_level = "$&reset_level"
let rstb = v(xdut.xcore.rstb)
echo "noise: reset_level $reset_level"
echo "noise: temperature $&v(temperature)"
if rstb > 0.1
  echo "Error: RSTB sits at $&rstb V in power-down, the reset switch is not closed"
end
* C of this state: the closed switch is in parallel, so C comes from the imaginary part of the admittance
ac lin 1 1e6 1e6
let cstate = abs(imag(1/v(node)))/(2*pi*1e6)
echo "noise: ktc_capacitance $&cstate"
noise v(node) iph dec 20 1 1e12
echo "noise: ktc_volts $&onoise_total"

* node capacitance at the reset level, switch open and comparator idle
echo "model noise: node capacitance at the reset level"
alterparam pd = 0
alterparam rholdl = 1
alterparam vhold = $reset_level
reset
op
if abs(v(node) - $reset_level) > 0.001
  echo "Error: the node sits at $&v(node) V, not at the reset level $reset_level V"
end
ac lin 1 1e6 1e6
let creset = 1/(2*pi*1e6*abs(v(node)))
echo "noise: reset_capacitance $&creset"

* follower, sink and sample at three node levels, each source listed
alterparam rholdl = 1e18
alterparam read = 1
alterparam rhold = 1
foreach level 0.95 1.25 1.45
  echo "model noise: readout at $level V"
  alterparam vhold = $level
  reset
  op
  let vnode = v(node)
  let vsampled = v(sampled)
  echo "noise: level $level $&vnode $&vsampled"
  let upper = $level + 0.005
  alterparam vhold = $&upper
  reset
  op
  let vupper = v(sampled)
  echo "noise: upper $level $&vupper"
  alterparam vhold = $level
  reset
  noise v(sampled) iph dec 20 30 1e12 1
  echo "noise: sources $level"
  print all
  echo "noise: end $level"
end
.endc
