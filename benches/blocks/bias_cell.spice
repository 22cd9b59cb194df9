* Ricora bias cell block test
* Run it from a run folder, because ngspice leaves bsim4v5.out in the working folder.
* The kit's typical corner at 27 C and 1.8 V; change the section, .temp and vdd for another corner.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vrst=1.45 vthr=1.05
.include ../../circuits/bias_cell.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* timeline (us): 0-1 supply ramp; 10 sink gate onto VBR; 20 sink gate to VSS;
* 25 supply +50 mV; 35 back; 40 power-down; 60 measure power-down; 61 release; 75 end
.param step=0.05
.param zero_high=0

* supply and its current probe
Vsupply supply VSS dc {vdd} ac 1 pwl(0 0 1u {vdd} 25u {vdd} 25.001u {vdd+step} 35u {vdd+step} 35.001u {vdd})
Vprobe supply cell_supply 0
Vground VSS 0 0

* logic drive through kit inverters on their own supply
Vlogic logic VSS {vdd}
Vpower_down_in power_down_in VSS pwl(0 {vdd} 40u {vdd} 40.001u 0 61u 0 61.001u {vdd})
Vread_in read_in VSS pwl(0 {vdd} 10u {vdd} 10.001u 0 20u 0 20.001u {vdd})
Xpower_down_driver power_down_in VSS VSS logic logic power_down sky130_fd_sc_hd__inv_1
Xread_driver read_in VSS VSS logic logic read sky130_fd_sc_hd__inv_1
Xread_inverter read VSS VSS logic logic read_bar sky130_fd_sc_hd__inv_1

* device under test
Xbias power_down vbn vbr cell_supply VSS bias_cell

* column sink: gate switched between VBR and VSS; VBN should not see it
Xpass_n vbr read sink_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
Xpass_p vbr read_bar sink_gate supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
Xsink_off sink_gate read_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
Xsink sink_drain sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
Xsink_load supply sink_drain VSS sky130_fd_pr__res_high_po w=0.35 l=3

* timing source of the phase generator
Xtiming timing_drain vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
Xtiming_load supply timing_drain VSS sky130_fd_pr__res_high_po w=0.35 l=3

* operating point guesses: all zero, or the powered-down state
.nodeset v(xbias.mirror)={zero_high*vdd} v(xbias.idle_feed)={zero_high*vdd} v(xbias.idle_link)={zero_high*vdd} v(xbias.stack)=0 v(xbias.top)=0 v(vbn)=0 v(xbias.idle)=0

.control
set num_threads=1
option method=gear
echo "bias_cell: operating point from zero"
op
let iref_op_zero_na = 1e9*@m.xbias.xdiode.msky130_fd_pr__nfet_01v8[id]
print iref_op_zero_na
echo "bias_cell: operating point from the powered-down state"
alterparam zero_high=1
reset
op
let iref_op_powerdown_na = 1e9*@m.xbias.xdiode.msky130_fd_pr__nfet_01v8[id]
print iref_op_powerdown_na
echo "bias_cell: noise, 10 Hz to 1 MHz"
noise v(vbn) vsupply dec 10 10 1meg 1
* all ten resistor segments
let resistor_power = onoise_total_r.xbias.xresistor1.rbody^2 + onoise_total_r.xbias.xresistor2.rbody^2 + onoise_total_r.xbias.xresistor3.rbody^2 + onoise_total_r.xbias.xresistor4.rbody^2 + onoise_total_r.xbias.xresistor5.rbody^2 + onoise_total_r.xbias.xresistor6.rbody^2 + onoise_total_r.xbias.xresistor7.rbody^2 + onoise_total_r.xbias.xresistor8.rbody^2 + onoise_total_r.xbias.xresistor9.rbody^2 + onoise_total_r.xbias.xresistor10.rbody^2
let resistor_noise_uv = 1e6*sqrt(resistor_power)
let vbn_noise_uv = 1e6*onoise_total
let resistor_noise_share_pct = 100*resistor_power/onoise_total^2
if resistor_power > 0
  print vbn_noise_uv
  print resistor_noise_uv
  print resistor_noise_share_pct
else
  echo "error: the resistor makes no noise in .noise"
end
alterparam zero_high=0
reset
echo "bias_cell: transient, 75 us"
save v(vbn) v(vbr) v(power_down) i(vprobe) @m.xbias.xdiode.msky130_fd_pr__nfet_01v8[id] @m.xbias.xidle_pull_lower.msky130_fd_pr__pfet_01v8_hvt[id]
tran 2n 75u 0 5n
let iref_t = @m.xbias.xdiode.msky130_fd_pr__nfet_01v8[id]
let start_t = @m.xbias.xidle_pull_lower.msky130_fd_pr__pfet_01v8_hvt[id]
meas tran iref avg iref_t from=9u to=9.9u
meas tran supply_current avg i(vprobe) from=9u to=9.9u
meas tran startup_branch avg start_t from=9u to=9.9u
meas tran vbn_before avg v(vbn) from=9u to=9.9u
let ramp_error = abs(iref_t - iref) - 0.05*iref
meas tran ramp_settle when ramp_error=0 fall=last from=0 to=9.9u
echo "bias_cell: sink gate switched onto VBR"
meas tran vbr_final avg v(vbr) from=19u to=19.9u
let vbr_error = abs(v(vbr) - vbr_final) - 0.01*vbr_final
meas tran vbr_settle when vbr_error=0 fall=last from=10u to=19.9u
meas tran vbr_dip min v(vbr) from=10u to=11u
meas tran vbn_dip min v(vbn) from=10u to=11u
echo "bias_cell: supply step"
meas tran iref_low avg iref_t from=24u to=24.9u
meas tran iref_high avg iref_t from=34u to=34.9u
meas tran vbn_low avg v(vbn) from=24u to=24.9u
meas tran vbn_high avg v(vbn) from=34u to=34.9u
echo "bias_cell: power-down"
meas tran powerdown_current avg i(vprobe) from=59.5u to=59.99u
meas tran powerdown_vbn find v(vbn) at=60u
echo "bias_cell: release"
meas tran iref_release avg iref_t from=74u to=74.9u
let release_error = abs(iref_t - iref_release) - 0.05*iref_release
meas tran release_settle when release_error=0 fall=last from=61u to=74.9u
echo "bias_cell: figures"
let iref_na = iref*1e9
let supply_current_na = supply_current*1e9
let startup_branch_na = startup_branch*1e9
let ramp_settle_us = ramp_settle*1e6
let release_settle_us = (release_settle - 61.001e-6)*1e6
let vbn_mv = vbn_before*1e3
let vbr_recovery_us = (vbr_settle - 10.001e-6)*1e6
let vbr_dip_mv = (vbr_final - vbr_dip)*1e3
let vbn_dip_mv = (vbn_before - vbn_dip)*1e3
let iref_supply_pct = 100*(iref_high - iref_low)/iref_low
let vbn_supply_mv = (vbn_high - vbn_low)*1e3
let powerdown_current_na = powerdown_current*1e9
let powerdown_vbn_mv = powerdown_vbn*1e3
* figures only from a reference that started
if iref > 50e-9 & iref_release > 50e-9
  print iref_na
  print supply_current_na
  print startup_branch_na
  print vbn_mv
  print ramp_settle_us
  print release_settle_us
  print vbr_recovery_us
  print vbr_dip_mv
  print vbn_dip_mv
  print iref_supply_pct
  print vbn_supply_mv
  print powerdown_current_na
  print powerdown_vbn_mv
else
  echo "error: the reference did not start; no figures"
end
rusage time
.endc
.end
