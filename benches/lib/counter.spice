* Ricora counter co-simulation library
*
* The counter logic in ngspice: input bridges, the Verilator library in d_cosim,
* output bridges, and two measurement sources that read n and t_last as
* numbers (1 V per count). The input bridges are ideal, so the deck loads each
* logic input with a kit inverter. Build the library with `make cosim`.
*
* d_cosim connects each vector most significant bit first:
*   in  = {clk, rst_n, dec, en, pd}
*   out = {over, t_last[14:0], n[12:0]}

.subckt counter CLK RST_N DEC EN PD N_VALUE T_VALUE OVER VDD VSS

* input bridges at half of VDD
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(DEC VSS) %vd(EN VSS) %vd(PD VSS)]
+ [clk_d rst_n_d dec_d en_d pd_d] counter_input
.model counter_input adc_bridge in_low={vdd/2} in_high={vdd/2}

* counter logic
acounter [clk_d rst_n_d dec_d en_d pd_d]
+ [over_d
+  t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+  n12_d n11_d n10_d n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d] counter_logic
.model counter_logic d_cosim simulation="$ROOT/build/cosim/ricora_counter_cosim.so"

* output bridges, 0 and 1 V
aoutputs
+ [over_d
+  t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+  n12_d n11_d n10_d n9_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d]
+ [over_bit
+  t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+  n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0] counter_output
.model counter_output dac_bridge out_low=0 out_high=1 out_undef=0.5

* measurement only: over as 0 or 1 V
bover OVER VSS v = v(over_bit)

* measurement only: n in volts
bcount N_VALUE VSS v = v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4) + 32*v(n5)
+ + 64*v(n6) + 128*v(n7) + 256*v(n8) + 512*v(n9) + 1024*v(n10) + 2048*v(n11)
+ + 4096*v(n12)

* measurement only: t_last in volts
btime T_VALUE VSS v = v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)
+ + 64*v(t6) + 128*v(t7) + 256*v(t8) + 512*v(t9) + 1024*v(t10) + 2048*v(t11)
+ + 4096*v(t12) + 8192*v(t13) + 16384*v(t14)

.ends counter
