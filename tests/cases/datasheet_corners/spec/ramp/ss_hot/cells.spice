* The cells of bench loop
* ramp_core, extracted by Magic
.subckt ramp_core VDDA VSS SUM
.ends
* ramp_bias
.subckt ramp_bias VDDA VSS
.ends
* ramp_output
.subckt ramp_output VDDA VSS
.ends
* sg13g2_buf_2
.subckt sg13g2_buf_2 X A VDD VSS
.ends
