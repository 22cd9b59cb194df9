* Channel testbed

* The deck defines the sources VSUPPLY, CLK_N, EN_N, PD_N, READ_N, SAMPLE_N, RESET_N and IPH.
* Logic sources are the complement of the pin, because a kit inverter drives each pin.

* The comparator decides on millivolts: trapezoidal integration and the default reltol give false decisions.
* KLU solves the extracted core's matrix, dense with coupling capacitors, about a quarter faster than Sparse.
* gmin 1e-15: the default 1e-12 S across every junction would put about 1 pA of its own on the node.
.option method=gear reltol=1e-4 klu gmin=1e-15

* channel supply, measured at its own pin
VMEASURE VSUPPLY VDD 0
VDRIVE VDRIVE 0 {vdd}

* references through their source impedance
VRSTSOURCE VRSTS 0 {vrst}
RRST VRSTS VRST 1k
CRST VRST 0 1p
VTHRSOURCE VTHRS 0 {vthr}
RTHR VTHRS VTHR 1k
CTHR VTHR 0 1p

* logic drivers on their own supply
XDRIVECLK CLK_N 0 0 VDRIVE VDRIVE CLK sky130_fd_sc_hd__inv_1
XDRIVEEN EN_N 0 0 VDRIVE VDRIVE EN sky130_fd_sc_hd__inv_1
XDRIVEPD PD_N 0 0 VDRIVE VDRIVE PD sky130_fd_sc_hd__inv_1
XDRIVEREAD READ_N 0 0 VDRIVE VDRIVE READ sky130_fd_sc_hd__inv_1
XDRIVESAMPLE SAMPLE_N 0 0 VDRIVE VDRIVE SAMPLE sky130_fd_sc_hd__inv_1
XDRIVESAMPLEB SAMPLE 0 0 VDRIVE VDRIVE SAMPLEB sky130_fd_sc_hd__inv_1
XDRIVERESET RESET_N 0 0 VDRIVE VDRIVE RST_N sky130_fd_sc_hd__inv_1

* photodiode junction beside the bench current IPH
XPHOTO NODE 0 photodiode

* replica junction at mid-range: its current is the dark current that every bench subtracts
VDARKBIAS DARKBIAS 0 {(vrst + vthr)/2}
XDARK DARKBIAS 0 photodiode

* channel under test
XDUT CLK EN PD READ NODE COL DEC VRST VTHR VDD 0 ricora_channel

* column wire, sample switch and sample capacitor
CCOLUMN COL 0 1p
XSAMPLEN COL SAMPLE SAMPLED 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAMPLEP COL SAMPLEB SAMPLED VDRIVE sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAMPLECAP SAMPLED 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* counter input buffer
XDECBUFFER DEC 0 0 VDRIVE VDRIVE DECBUF sky130_fd_sc_hd__buf_1
