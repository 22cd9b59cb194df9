* Ricora channel

.subckt ricora_channel CLK EN PD READ NODE COL DEC VRST VTHR VDD VSS
* phases and bias
XPHASE CLK EN PD VBN READY CMP CMPB ENL VDD VSS phase_gen
XBIAS PD VBN VBR VDD VSS bias_cell
* pixel core
XCORE NODE VRST VTHR CMP CMPB ENL PD READ COL DEC READY VDD VSS pixel_core
* column sink, outside the pixel
XSINK COL READ VBR VDD VSS column_sink
C1 VBN VSS 5f $ estimated wire load, bias line to the phase generator
C5 VBR VSS 5f $ estimated wire load, bias line to the column sink
C2 CMP VSS 5f $ estimated wire load, phase line to the core
C3 CMPB VSS 5f $ estimated wire load, phase line to the core
C4 ENL VSS 2f $ estimated wire load
.ends ricora_channel
