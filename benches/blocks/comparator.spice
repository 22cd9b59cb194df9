* Comparator block bench
* The kit's typical corner at 27 C and 1.8 V; change the section, .temp and vdd for another corner
* (ss, 1.62 V, -20 C; ff, 1.98 V, 85 C), or use tt_mm with .option seed=N for mismatch.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vrst=1.45 vthr=1.05
.include ../../circuits/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Timing: windows of the 1 MHz clock at 0.1, 1.1, 2.1 and 3.1 us
.param window=39n period=1u first=100n
.param overdrive=1m kick_level={vthr+10m} cin_level={vthr+2m} cin_step=5m
.param offset_span=12m offset_period=100n offset_windows=48

* Bench cell: references behind 1 kOhm and 1 pF, kit inverters for CMP and CMPB, kit loads
.subckt cell INP CLOCK_N CLOCK_P SUPPLY DRIVE LOAD THRESHOLD RESET FIRE DEC
RTHR THRESHOLD inn 1k
CTHR inn 0 1p
RCAS RESET vcas 1k
CCAS vcas 0 1p
XDRIVE_CMP CLOCK_N 0 0 DRIVE DRIVE cmp sky130_fd_sc_hd__inv_1
XDRIVE_CMPB CLOCK_P 0 0 DRIVE DRIVE cmpb sky130_fd_sc_hd__inv_1
* source clamp held open: no reset switch in this bench
XDUT INP inn cmp cmpb vcas FIRE DEC ready SUPPLY 0 SUPPLY 0 comparator
XLOAD_READY ready 0 0 LOAD LOAD ready_load sky130_fd_sc_hd__inv_1
XLOAD_FIRE FIRE 0 0 LOAD LOAD fire_load sky130_fd_sc_hd__inv_1
XLOAD_DEC DEC 0 0 LOAD LOAD dec_load sky130_fd_sc_hd__buf_1
CDEC DEC 0 3f
.ends cell

* Floating input: 40 fF MIM set through a PMOS switch, released at 1.5 us
.subckt float_input INP LEVEL RELEASE DRIVE
XRELEASE RELEASE 0 0 DRIVE DRIVE gate sky130_fd_sc_hd__inv_1
XSWITCH INP gate LEVEL DRIVE sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XHOLD INP 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
.ends float_input

* Supplies and references
VDD vdd 0 {vdd}
VDRIVE drive 0 {vdd}
VLOAD load 0 {vdd}
VPOWER_HIGH vdd_power_high 0 {vdd}
VPOWER_LOW vdd_power_low 0 {vdd}
VIDLE vdd_idle 0 {vdd}
VSUPPLY_STEP vdd_step 0 PWL(0 {vdd} 2.5u {vdd} 2.501u {vdd+0.05})
VDRIVE_STEP drive_step 0 PWL(0 {vdd} 2.5u {vdd} 2.501u {vdd+0.05})
VTHR threshold 0 {vthr}
VRST reset 0 {vrst}

* Clock: CMP = NOT clock_n, CMPB = NOT clock_p, 1 ns edges
VCLOCK_N clock_n 0 PULSE({vdd} 0 {first} 1n 1n {window} {period})
VCLOCK_P clock_p 0 PULSE(0 {vdd} {first} 1n 1n {window} {period})
VIDLE_N idle_n 0 {vdd}
VIDLE_P idle_p 0 0
VOFFSET_N offset_n 0 PULSE({vdd} 0 {first} 1n 1n {window} {offset_period})
VOFFSET_P offset_p 0 PULSE(0 {vdd} {first} 1n 1n {window} {offset_period})
VRELEASE release 0 PWL(0 0 1.5u 0 1.501u {vdd})

* Decision: 1 mV below, above, below in windows 1, 2, 3
VIN_DECIDE in_decide 0 PWL(0 {vthr-overdrive} 0.6u {vthr-overdrive} 0.601u {vthr+overdrive} 1.6u {vthr+overdrive} 1.601u {vthr-overdrive})
XDECIDE in_decide clock_n clock_p vdd drive load threshold reset fire_decide dec_decide cell

* Power at INP 1.2 V and 1.0 V
VIN_HIGH in_high 0 1.2
VIN_LOW in_low 0 1.0
XPOWER_HIGH in_high clock_n clock_p vdd_power_high drive load threshold reset fire_high dec_high cell
XPOWER_LOW in_low clock_n clock_p vdd_power_low drive load threshold reset fire_low dec_low cell

* Idle current with CMP held low
VIN_IDLE in_idle 0 1.2
XIDLE in_idle idle_n idle_p vdd_idle drive load threshold reset fire_idle dec_idle cell

* Kickback on a floating 40 fF input near the threshold and at VRST
* The peak covers the window and the restore that follows it (2.095 to 2.16 us).
VKICK_LEVEL kick_level 0 {kick_level}
XKICK_FLOAT in_kick kick_level release drive float_input
XKICK in_kick clock_n clock_p vdd drive load threshold reset fire_kick dec_kick cell
XKICK_RESET_FLOAT in_kick_reset reset release drive float_input
XKICK_RESET in_kick_reset clock_n clock_p vdd drive load threshold reset fire_kick_reset dec_kick_reset cell

* Supply step of 50 mV at 2.5 us (idle) with the input floating
XSTEP_FLOAT in_step kick_level release drive_step float_input
XSTEP in_step clock_n clock_p vdd_step drive_step load threshold reset fire_step dec_step cell

* Input capacitance: a 5 mV step 4 ns into window 3 and another at 2.6 us (idle), against a copy without them
VIN_CIN in_cin 0 PWL(0 {cin_level} 2.105u {cin_level} 2.1055u {cin_level+cin_step} 2.6u {cin_level+cin_step} 2.6005u {cin_level+2*cin_step})
VIN_CIN_REF in_cin_ref 0 {cin_level}
XCIN in_cin clock_n clock_p vdd drive load threshold reset fire_cin dec_cin cell
XCIN_REF in_cin_ref clock_n clock_p vdd drive load threshold reset fire_cin_ref dec_cin_ref cell

* Offset: INP ramps down through INN by 0.5 mV per 100 ns window
VIN_OFFSET in_offset 0 PWL(0 {vthr+offset_span} {first} {vthr+offset_span} {first+offset_windows*offset_period} {vthr-offset_span})
XOFFSET in_offset offset_n offset_p vdd drive load threshold reset fire_offset dec_offset cell

.control
set num_threads=1
* mV-level differentials need a tight relative tolerance; with the default the latch decisions are numerical noise
option reltol=1e-4
echo "comparator bench: transient 0 to 4.95 us"
tran 20p 4.95u 0 0.5n
rusage time
let vdd_level = v(vdd)[0]
let half = vdd_level/2
let failed = 0

* Every measure starts at a sentinel; one still at it afterwards has failed
set measures = ( cmp_rise_2 cmp_rise_3 cmp_fall_3 dec_fall_2 fire_rise_3 dec_rise_3 fire_fall_3 fire_wrong_max )
set measures = ( $measures clock_3 gain_out_p gain_out_n gain_inn gain_inp charge_high charge_low idle_charge )
set measures = ( $measures kick_before kick_max kick_min kick_after_precharge kick_at_clock kick_next kick_reset_before kick_reset_max )
set measures = ( $measures kick_reset_min kick_reset_next kick_ref_a kick_ref_b step_a step_b cin_charge cin_ref_charge )
set measures = ( $measures cin_idle_charge cin_idle_ref_charge offset_fire offset_input offset_threshold )
foreach measure $measures
  let $measure = 1e30
end
echo "decision time"
meas tran cmp_rise_2 when v(xdecide.cmp)=half rise=2
meas tran cmp_rise_3 when v(xdecide.cmp)=half rise=3
meas tran cmp_fall_3 when v(xdecide.cmp)=half fall=3
meas tran dec_fall_2 when v(dec_decide)=half fall=1 from=1.1u to=1.14u
meas tran fire_rise_3 when v(fire_decide)=half rise=1 from=2.1u to=2.14u
meas tran dec_rise_3 when v(dec_decide)=half rise=1 from=2.1u to=2.14u
meas tran fire_fall_3 when v(fire_decide)=half fall=1 from=2.14u to=2.2u
meas tran fire_wrong_max max v(fire_decide) from=1.09u to=1.2u
meas tran clock_3 when v(xdecide.xdut.latch_clock)=half rise=3
meas tran gain_out_p find v(xdecide.xdut.out_p) when v(xdecide.xdut.latch_clock)=half rise=3
meas tran gain_out_n find v(xdecide.xdut.out_n) when v(xdecide.xdut.latch_clock)=half rise=3
meas tran gain_inn find v(xdecide.inn) when v(xdecide.xdut.latch_clock)=half rise=3
meas tran gain_inp find v(in_decide) when v(xdecide.xdut.latch_clock)=half rise=3

echo "power and idle current"
meas tran charge_high integ i(vpower_high) from=1.05u to=2.05u
meas tran charge_low integ i(vpower_low) from=1.05u to=2.05u
meas tran idle_charge integ i(vidle) from=4.45u to=4.95u

echo "kickback and supply step"
meas tran kick_before find v(in_kick) at=2.095u
meas tran kick_max max v(in_kick) from=2.095u to=2.16u
meas tran kick_min min v(in_kick) from=2.095u to=2.16u
meas tran kick_after_precharge find v(in_kick) at=2.25u
meas tran kick_at_clock find v(in_kick) when v(xkick.xdut.latch_clock)=half rise=3
meas tran kick_next find v(in_kick) at=3.095u
meas tran kick_reset_before find v(in_kick_reset) at=2.095u
meas tran kick_reset_max max v(in_kick_reset) from=2.095u to=2.16u
meas tran kick_reset_min min v(in_kick_reset) from=2.095u to=2.16u
meas tran kick_reset_next find v(in_kick_reset) at=3.095u
meas tran kick_ref_a find v(in_kick) at=2.49u
meas tran kick_ref_b find v(in_kick) at=2.6u
meas tran step_a find v(in_step) at=2.49u
meas tran step_b find v(in_step) at=2.6u

echo "input capacitance"
meas tran cin_charge integ i(vin_cin) from=2.1045u to=2.1075u
meas tran cin_ref_charge integ i(vin_cin_ref) from=2.1045u to=2.1075u
meas tran cin_idle_charge integ i(vin_cin) from=2.5995u to=2.603u
meas tran cin_idle_ref_charge integ i(vin_cin_ref) from=2.5995u to=2.603u

echo "offset ramp"
meas tran offset_fire when v(fire_offset)=half rise=1
meas tran offset_input find v(in_offset) when v(fire_offset)=half rise=1
meas tran offset_threshold find v(xoffset.inn) when v(fire_offset)=half rise=1
if offset_fire = 1e30
  echo "ERROR: no decision in the offset ramp (offset below -12 mV)"
  let failed = 1
end
if offset_fire < 0.15u & offset_fire > 0
  echo "ERROR: decision in the first offset window (offset above +12 mV)"
  let failed = 1
end

let missing = 0
foreach measure $measures
  if $measure = 1e30
    echo "ERROR: measure $measure failed"
    let missing = missing + 1
  end
end
if missing > 0
  echo "ERROR: $&missing measures failed"
  let failed = 1
end
if failed = 1
  echo "ERROR: comparator bench failed; no figures printed"
  quit 1
end

echo "figures"
let decision_fire_ns = (fire_rise_3 - cmp_rise_3)*1e9
let decision_dec_rise_ns = (dec_rise_3 - cmp_rise_3)*1e9
let decision_dec_fall_ns = (dec_fall_2 - cmp_rise_2)*1e9
let decision_ns = decision_fire_ns
if decision_dec_rise_ns > decision_ns
  let decision_ns = decision_dec_rise_ns
end
if decision_dec_fall_ns > decision_ns
  let decision_ns = decision_dec_fall_ns
end
let fire_release_ns = (fire_fall_3 - cmp_fall_3)*1e9
let fire_wrong_v = fire_wrong_max
let preamp_gain = (gain_out_p - gain_out_n)/(gain_inn - gain_inp)
let latch_clock_ns = (clock_3 - cmp_rise_3)*1e9
let power_inp_1v2_na = -charge_high/1u*1e9
let power_inp_1v0_na = -charge_low/1u*1e9
let idle_na = -idle_charge/0.5u*1e9
let kick_peak_mv = abs(kick_max - kick_before)*1e3
if abs(kick_min - kick_before)*1e3 > kick_peak_mv
  let kick_peak_mv = abs(kick_min - kick_before)*1e3
end
let kick_net_mv = (kick_next - kick_before)*1e3
let kick_after_precharge_mv = (kick_after_precharge - kick_before)*1e3
let kick_at_decision_mv = (kick_at_clock - kick_before)*1e3
let kick_reset_peak_mv = abs(kick_reset_max - kick_reset_before)*1e3
if abs(kick_reset_min - kick_reset_before)*1e3 > kick_reset_peak_mv
  let kick_reset_peak_mv = abs(kick_reset_min - kick_reset_before)*1e3
end
let kick_reset_net_mv = (kick_reset_next - kick_reset_before)*1e3
let supply_step_mv = ((step_b - step_a) - (kick_ref_b - kick_ref_a))*1e3
let cin_ff = -(cin_charge - cin_ref_charge)/5m*1e15
let cin_idle_ff = -(cin_idle_charge - cin_idle_ref_charge)/5m*1e15
let offset_mv = (offset_input - offset_threshold)*1e3
print decision_fire_ns decision_dec_rise_ns decision_dec_fall_ns decision_ns
print fire_release_ns fire_wrong_v preamp_gain latch_clock_ns
print power_inp_1v2_na power_inp_1v0_na idle_na
print kick_peak_mv kick_at_decision_mv kick_net_mv kick_after_precharge_mv kick_reset_peak_mv kick_reset_net_mv
print supply_step_mv cin_ff cin_idle_ff offset_mv
rusage time
quit 0
.endc
.end
