* supplies; iref from a pmos cascode source on a 1.08 v rail of its own, never vdda
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref_supply vref 0 1.08

* reference source
* the ideal sink sets the source through a copy of the output cascode, so both
* sources sit at the same vds and the pin gets 10 ua within 0.2 % below 0.6 v
iref ref_bias 0 dc 10u
xref_bias_source ref_bias_mid ref_bias vref vref sg13_lv_pmos w=20u l=2u
xref_bias_cascode ref_bias ref_cascode ref_bias_mid vref sg13_lv_pmos w=20u l=2u
iref_cascode ref_cascode 0 dc 10u
xref_cascode_diode ref_cascode ref_cascode vref vref sg13_lv_pmos w=2u l=2u
xref_source ref_mid ref_bias vref vref sg13_lv_pmos w=20u l=2u
xref_cascode IREF ref_cascode ref_mid vref sg13_lv_pmos w=20u l=2u
