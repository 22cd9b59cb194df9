* Noise bench

.include lib/testbed.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ngspice has no periodic noise, so this is an estimate from .noise at two static states:
* the reset switch closed (kTC), and the node held by a DC-only path with READ high (readout).
.param pdn=0 readn={vdd} vhold=1.25 rhold=1e18
VSUPPLYSOURCE VSUPPLY 0 {vdd}
VCLK CLK_N 0 {vdd}
VEN EN_N 0 0
VPD PD_N 0 {pdn}
VREAD READ_N 0 {readn}
VSAMPLE SAMPLE_N 0 0
VRESET RESET_N 0 0
IPH NODE 0 dc 0 ac 1

* DC-only hold of the node, open above a few hertz
VHOLD HOLDS 0 {vhold}
LHOLD HOLDS HOLDL 1e12
RHOLD HOLDL NODE {rhold}

.control
set num_threads=1
let echarge_c = 1.602177e-19

* node capacitance, switch open and comparator idle
alterparam pdn = {vdd}
alterparam rhold = 1
reset
ac lin 1 1e6 1e6
let cnode = 1/(2*3.14159265*1e6*abs(v(node)))
let cnode_ff = cnode[0]*1e15
echo "node_capacitance_ff = $&cnode_ff"

* kTC, switch closed by power-down
alterparam pdn = 0
alterparam rhold = 1e18
reset
op
let vreset = v(node)
echo "op_node_reset_v = $&vreset"
noise v(node) vrstsource dec 20 1 1e12
setplot noise2
let ktc_e = onoise_total*cnode[0]/echarge_c
echo "ktc_e = $&ktc_e"
setplot const

* follower, sink and sample at three node levels
alterparam pdn = {vdd}
alterparam readn = 0
alterparam rhold = 1
let follower_e = 0
foreach level 0.95 1.25 1.45
  alterparam vhold = $level
  reset
  op
  let vnode = v(node)
  let vsampled = v(sampled)
  let isink = -i(vmeasure)
  echo "op_node_v = $&vnode"
  echo "op_sampled_v = $&vsampled"
  echo "op_supply_ua = $&isink"
  if abs(vnode - $level) > 0.01
    echo "Error: the node sits at $&vnode V, not at the hold level $level V"
  end
  let upper = $level + 0.005
  alterparam vhold = $&upper
  reset
  op
  let gain = (v(sampled) - vsampled)/0.005
  echo "follower_gain = $&gain"
  if gain < 0.5
    echo "Error: follower gain $&gain at $level V, the follower is off"
  end
  alterparam vhold = $level
  reset
  noise v(sampled) vhold dec 20 30 1e12
  setplot noise2
  let level_e = onoise_total/gain*cnode[0]/echarge_c
  echo "readout_e = $&level_e"
  if level_e > follower_e
    let follower_e = level_e
  end
  setplot const
end
let read_noise_e = sqrt(ktc_e^2 + follower_e^2)
echo "read_noise_e = $&read_noise_e"
rusage time
.endc
.end
