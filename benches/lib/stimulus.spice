* Frame stimulus

* Clock edges rise at whole microseconds. EN is taken high first at edge e0+1, which is frame index 1,
* and taken low again at edge e0+tint, which closes the frame. READ and the sample switch close
* 3.5 clocks before the closing edge (readshift clocks earlier still, or at 0.3 us with readfirst=1),
* and the switch opens 20 ns before it.
.param readshift=0
.param tread={(1-readfirst)*(e0+tint-3.5-readshift)*tclk + readfirst*0.3u}
.param topen={(e0+tint)*tclk-20n}
.param ripple=0 ripplephase=0 tpd=1 tpdoff=2
* supply ramp, with a square ripple whose rising edge comes at ripplephase after each clock edge
VSUPPLYSOURCE VSUPPLYBASE 0 pwl(0 0 1u {vdd})
VRIPPLE VSUPPLY VSUPPLYBASE pulse({-ripple/2} {ripple/2} {tclk+ripplephase-0.5n} 1n 1n {tclk/2-1n} {tclk})
VCLK CLK_N 0 pulse({vdd} 0 {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
VEN EN_N 0 pwl(0 {vdd} {(e0+0.5)*tclk} {vdd} {(e0+0.5)*tclk+1n} 0 {(e0+tint-0.5)*tclk} 0 {(e0+tint-0.5)*tclk+1n} {vdd})
* power-down from tpd to tpdoff
VPD PD_N 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0 {tpdoff} 0 {tpdoff+1n} {vdd})
VREAD READ_N 0 pwl(0 {vdd} {tread} {vdd} {tread+1n} 0)
VSAMPLE SAMPLE_N 0 pwl(0 {vdd} {tread} {vdd} {tread+1n} 0 {topen-1n} 0 {topen} {vdd})
VRESET RESET_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* photocurrent, ia until tswitch and ib after it
IPH NODE 0 pwl(0 {ia} {tswitch} {ia} {tswitch+1n} {ib})
