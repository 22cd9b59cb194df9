* Compare charge bench

.include lib/testbed.spice
.include lib/photodiode.spice
.include ../circuits/pixel_core.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* One run of 34 clocks, edges at whole microseconds:
*   forced resets up to edge e0 with READ high, then the fast ramp over two intervals, one after
*   the forced reset and one after a self-reset;
*   a forced reset at edge eslow, then the slow ramp, whose node stays above VTHR for 10 compares;
*   a forced reset at edge edark, then no photocurrent for the clocked dark current.
* The fast ramp falls 113 mV/us at the slow corner, as in review finding T3: 4 clocks a reset at slow
* and tt, 3 at fast. The slow ramp takes about 15 clocks a reset, so its 10 compares cover most of
* the node's range.
.param tclk=1u e0=3 eslow=14 edark=25 tstop=34u ifast=5.1n islow=0.9n

* schedule for the post-processing
.csparam tclk={tclk} e0={e0} eslow={eslow} edark={edark} tstop={tstop} ifast={ifast} islow={islow}

* A copy of the photodiode junction held at VRST gives its leakage alone, without the
* displacement current of the node's swing in each compare.
XPHOTOLEVEL LEVEL 0 photodiode
VLEVEL LEVEL 0 {vrst}

* supply, clock and the idle pins
VSUPPLYSOURCE VSUPPLY 0 pwl(0 0 1u {vdd})
VCLK CLK_N 0 pulse({vdd} 0 {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
VPD PD_N 0 {vdd}
* READ high until half a clock before e0, as after a frame's readout, so that COL starts where it
* does in a frame; the follower then lifts COL slowly, and its gate couples that into NODE.
VREAD READ_N 0 pwl(0 0 {(e0-0.5)*tclk} 0 {(e0-0.5)*tclk+1n} {vdd})
VSAMPLE SAMPLE_N 0 {vdd}
VRESET RESET_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* EN low at edges up to e0, at eslow and at edark: forced resets
VEN EN_N 0 pwl(0 {vdd} {(e0+0.5)*tclk} {vdd} {(e0+0.5)*tclk+1n} 0
+ {(eslow-0.5)*tclk} 0 {(eslow-0.5)*tclk+1n} {vdd} {(eslow+0.5)*tclk} {vdd} {(eslow+0.5)*tclk+1n} 0
+ {(edark-0.5)*tclk} 0 {(edark-0.5)*tclk+1n} {vdd} {(edark+0.5)*tclk} {vdd} {(edark+0.5)*tclk+1n} 0)

* photocurrent, switched 20 ns before each forced reset, after the last sample of the interval
IPH NODE 0 pwl(0 {ifast} {eslow*tclk-20n} {ifast} {eslow*tclk-20n+1n} {islow}
+ {edark*tclk-20n} {islow} {edark*tclk-20n+1n} 0)

.control
set num_threads=1
* The default gmin would put about 1 pA of its own on the node in the dark.
option gmin=1e-15
save v(vdrive) v(node) v(xdut.xcore.rstb) i(v.xphotolevel.vdark)
tran 1n $&tstop 0 5n
set wr_singlescale
set wr_vecnames
let rstb = v(xdut.xcore.rstb)
let photodiode = -i(v.xphotolevel.vdark)
wrdata compare_trace.txt v(node) rstb photodiode
let half = v(vdrive)[length(v(vdrive))-1]/2
echo "tclk $&tclk" > compare_schedule.txt
echo "first_edge $&e0" >> compare_schedule.txt
echo "slow_edge $&eslow" >> compare_schedule.txt
echo "dark_edge $&edark" >> compare_schedule.txt
echo "stop $&tstop" >> compare_schedule.txt
echo "fast_current $&ifast" >> compare_schedule.txt
echo "slow_current $&islow" >> compare_schedule.txt
echo "half_supply $&half" >> compare_schedule.txt
rusage time
.endc
.end
