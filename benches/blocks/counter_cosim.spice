Ricora counter co-simulation bench
*
* The counter runs in d_cosim from build/cosim/ricora_counter_cosim.so (make cosim).
* CLK at 1 MHz rises at 0.2 us + m us (edge m) and falls 0.5 us later.
* Frame 1: EN taken high at edge 5 (cycle index 1 = edge 5), taken low at edge
* 45 (tint), so the frame holds 40 cycles. DEC is high for one cycle from 1 ns
* after every third edge (m = 0, 3, 6, ...): cycle indices 2, 5, ..., 38, and
* tint itself, which is not counted. PD is high over edge 15 (index 11), which
* is not counted either: the frame ends with n = 12 and t_last = 38.
* Frame 2: EN taken high again at edge 50; its first falling edge clears the
* counts, and edge 51 (index 2) counts one.
* The models and corner come from the caller (tests/test_counter_cosim.py), which also fills in $ROOT.

.param vdd=1.8

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lib/counter.spice

* supplies
VDD vdd 0 {vdd}
VDRIVE vdrive 0 {vdd}

* stimulus, inverted by the drivers
VCLK_IN clk_in 0 PULSE({vdd} 0 200n 1n 1n 499n 1u)
VRST_IN rst_n_in 0 PWL(0 {vdd} 1.45u {vdd} 1.451u 0)
VDEC_IN dec_in 0 PULSE({vdd} 0 200.5n 1n 1n 999n 3u)
VEN_IN en_in 0 PWL(0 {vdd} 4.95u {vdd} 4.951u 0 44.95u 0 44.951u {vdd}
+ 49.95u {vdd} 49.951u 0)
VPD_IN pd_in 0 PWL(0 {vdd} 14.95u {vdd} 14.951u 0 15.95u 0 15.951u {vdd})

* drivers on their own supply
XCLK_DRIVE clk_in 0 0 vdrive vdrive clk sky130_fd_sc_hd__inv_1
XRST_DRIVE rst_n_in 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__inv_1
XDEC_DRIVE dec_in 0 0 vdrive vdrive dec sky130_fd_sc_hd__inv_1
XEN_DRIVE en_in 0 0 vdrive vdrive en sky130_fd_sc_hd__inv_1
XPD_DRIVE pd_in 0 0 vdrive vdrive pd sky130_fd_sc_hd__inv_1

* input loads, since the bridges are ideal
XCLK_LOAD clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
XRST_LOAD rst_n 0 0 vdd vdd rst_n_load sky130_fd_sc_hd__inv_1
XDEC_LOAD dec 0 0 vdd vdd dec_load sky130_fd_sc_hd__inv_1
XEN_LOAD en 0 0 vdd vdd en_load sky130_fd_sc_hd__inv_1
XPD_LOAD pd 0 0 vdd vdd pd_load sky130_fd_sc_hd__inv_1

* counter
XCOUNTER clk rst_n dec en pd n_value t_value over vdd 0 counter

.control
set num_threads=1
tran 1n 53u 0 5n

* sentinels: a failed measure keeps them
let n_mid = -1
let t_last_mid = -1
let over_mid = -1
let n_end = -1
let t_last_end = -1
let over_end = -1
let n_clear = -1
let t_last_clear = -1
let over_clear = -1
let n_next = -1
let t_last_next = -1
let over_next = -1

* after index 20, mid-frame
meas tran n_mid find v(n_value) at=25.0u
meas tran t_last_mid find v(t_value) at=25.0u
meas tran over_mid find v(over) at=25.0u
* four clocks after tint
meas tran n_end find v(n_value) at=49.0u
meas tran t_last_end find v(t_value) at=49.0u
meas tran over_end find v(over) at=49.0u
* after frame 2's first falling edge
meas tran n_clear find v(n_value) at=51.0u
meas tran t_last_clear find v(t_value) at=51.0u
meas tran over_clear find v(over) at=51.0u
* after frame 2's index 2
meas tran n_next find v(n_value) at=52.0u
meas tran t_last_next find v(t_value) at=52.0u
meas tran over_next find v(over) at=52.0u

let measured = vector(12)
let measured[0] = n_mid
let measured[1] = t_last_mid
let measured[2] = over_mid
let measured[3] = n_end
let measured[4] = t_last_end
let measured[5] = over_end
let measured[6] = n_clear
let measured[7] = t_last_clear
let measured[8] = over_clear
let measured[9] = n_next
let measured[10] = t_last_next
let measured[11] = over_next

* min() is taken by a function of the kit's models, so the check loops
let missing = 0
let item = 0
repeat 12
  if measured[item] lt -0.5
    let missing = missing + 1
  end
  let item = item + 1
end
if missing gt 0
  echo "Error: a measure of counter_cosim found nothing"
  quit 1
end

* expected values
let n_mid_expected = 6
let t_last_mid_expected = 20
let over_mid_expected = 0
let n_end_expected = 12
let t_last_end_expected = 38
let over_end_expected = 0
let n_clear_expected = 0
let t_last_clear_expected = 0
let over_clear_expected = 0
let n_next_expected = 1
let t_last_next_expected = 2
let over_next_expected = 0

let expected = vector(12)
let expected[0] = n_mid_expected
let expected[1] = t_last_mid_expected
let expected[2] = over_mid_expected
let expected[3] = n_end_expected
let expected[4] = t_last_end_expected
let expected[5] = over_end_expected
let expected[6] = n_clear_expected
let expected[7] = t_last_clear_expected
let expected[8] = over_clear_expected
let expected[9] = n_next_expected
let expected[10] = t_last_next_expected
let expected[11] = over_next_expected

* a value counts as read when it lies within 0.25 V of its count
let counter_mismatches = 0
let item = 0
repeat 12
  if abs(measured[item] - expected[item]) gt 0.25
    let counter_mismatches = counter_mismatches + 1
  end
  let item = item + 1
end

print n_mid n_mid_expected t_last_mid t_last_mid_expected over_mid over_mid_expected
print n_end n_end_expected t_last_end t_last_end_expected over_end over_end_expected
print n_clear n_clear_expected t_last_clear t_last_clear_expected over_clear over_clear_expected
print n_next n_next_expected t_last_next t_last_next_expected over_next over_next_expected
print counter_mismatches
* CPU time of the analysis
rusage time
.endc

.end
