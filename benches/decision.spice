* Decision count bench

.include lib/testbed.spice
.include lib/stimulus.spice
.include lib/photodiode.spice
.include lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 6.2 nA resets the node about every 2.5 clocks in a frame of 20 clocks
.param tclk=1u e0=5 tint=21 readfirst=0 ia=6.2n ib=6.2n tswitch=1

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) v(n_value) v(t_value)
tran 1n 27u 0 5n
let half = v(vdrive)[length(v(vdrive))-1]/2

* resets of the node inside the frame, edges 6 to 25
let resets = 0
let lastedge = 0
let edge = 6
while edge < 26
  let from = (edge - 0.1)*1e-6
  let to = (edge + 0.5)*1e-6
  meas tran lowest min v(xdut.xcore.rstb) from=$&from to=$&to
  if lowest < half
    let resets = resets + 1
    let lastedge = edge
  end
  let edge = edge + 1
end

* counts of the counter after the closing edge
meas tran nread find v(n_value) at=26.6u
meas tran tlastread find v(t_value) at=26.6u
let counted = floor(nread + 0.5)
let lastindex = lastedge - 5
if resets = 0
  let lastindex = 0
end
let mismatch = abs(counted - resets) + abs(floor(tlastread + 0.5) - lastindex)
echo "resets = $&resets"
echo "n = $&counted"
echo "t_last = $&tlastread"
echo "last_reset_index = $&lastindex"
echo "count_mismatch = $&mismatch"
if resets < 5
  echo "Error: only $&resets resets in the frame, too few to judge the count"
end
echo "simulated_us = 27"
rusage time
.endc
.end
