* Demonstration frame

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.8 vrst=1.45 vthr=1.05

.include ../benches/lib/testbed.spice
.include ../benches/lib/stimulus.spice
.include ../benches/lib/photodiode.spice
.include ../benches/lib/counter.spice
XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter
.include ../build/extracted/pixel_core.spice
.include ../circuits/column_sink.spice
.include ../circuits/phase_gen.spice
.include ../circuits/bias_cell.spice
.include ../circuits/ricora_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
save v(vdrive) v(xdut.xcore.rstb) i(v.xdark.vdark) v(n_value) v(t_value) v(col) v(node)
