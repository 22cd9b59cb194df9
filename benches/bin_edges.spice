* Bin edge frame

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=1u e0=5 tint=201 readfirst=0 ia=0.4n ib=0.4n tswitch=1

* Position in the k = 4 bin (0 at Qthr/(4 Tclk), 1 at Qthr/(3 Tclk)) and frame length in clocks.
* The sources only carry the settings to the control section, which reads them as @VSETTING[dc].
.param position=0.5 clocks=200
VPOSITION SETTING_POSITION 0 {position}
VCLOCKS SETTING_CLOCKS 0 {clocks}
RSETTINGS SETTING_POSITION 0 1meg

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(v.xphoto.vdark) v(n_value) v(t_value) v(over)

* Frame settings, kept as variables: each analysis makes a new plot, which leaves earlier vectors behind.
let setting = @vposition[dc]
set position = "$&setting"
let setting = floor(@vclocks[dc] + 0.5)
set clocks = "$&setting"
echo "position = $position"
echo "clocks = $clocks"

* threshold charge at this corner
set edge0 = 5
set qguess = 15.6e-15
.include lib/threshold_charge.control
set simulated = "$calibrated"
echo "bin_edges: threshold charge $&qthr_fc fC, release delay $delay clocks"

* one frame at this position
let total = $qthr*(0.25 + ($position)/12)/1e-6
let iphoto = total - $idark
let tint = $clocks + 1
let stop = (5 + tint + 1)*1e-6
let readout = (5 + tint + 0.6)*1e-6
set total = "$&total"
set stop = "$&stop"
set readout = "$&readout"
alterparam tint = $&tint
alterparam tswitch = 1
alterparam ia = $&iphoto
alterparam ib = $&iphoto
echo "bin_edges: frame of $clocks clocks at $total A"
reset
tran 1n $stop 0 5n

* count, last reset and the formula's count
let nread = -1
let tlastread = -1
meas tran nread find v(n_value) at=$readout
meas tran tlastread find v(t_value) at=$readout
meas tran overread find v(over) at=$readout
let counted = floor(nread + 0.5)
let tlast = floor(tlastread + 0.5)
let formula = ceil($qthr/($total*1e-6))
let expected = floor($clocks/formula)
let error = abs(counted - expected)
let current_na = $total*1e9
echo "current_na = $&current_na"
echo "formula_clocks = $&formula"
echo "n = $&counted"
echo "n_formula = $&expected"
echo "n_error = $&error"
echo "t_last = $&tlast"
echo "over = $&overread"
if counted < 1
  echo "Error: bin_edges counted no reset in the frame"
else
  let perreset = tlast/counted
  echo "clocks_per_reset = $&perreset"
end
let simulated_us = $simulated*1e6 + $stop*1e6
echo "simulated_us = $&simulated_us"
rusage time
.endc
.end
