.subckt felspar_ramp VDDA VDDD VSS IREF PD RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT

* analog path; the local loops are closed here
* placed ahead of every kit cell, since ngspice draws mismatch in netlist order and
* the block benches of the same seed must give these devices the same draw
xbias VDDA VDDD VSS IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC G3 ramp_bias
xcore VDDA VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT G3 G3 ramp_core
xoutput VDDA VSS IOUT OUT VBPF VBNO VBNOC PDB_A BOOST BOOST PEDESTAL PEDESTAL ramp_output

* decoder and retiming register
xlogic VDDD VSS RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 seg18_a seg17_a seg16_a seg15_a seg14_a seg13_a seg12_a seg11_a seg10_a seg9_a seg8_a seg7_a seg6_a seg5_a seg4_a seg3_a seg2_a seg1_a seg0_a ramp_logic

* segment lines leave the logic through kit buffers
xline0 SEG0 seg0_a VDDD VSS sg13g2_buf_2
xline1 SEG1 seg1_a VDDD VSS sg13g2_buf_2
xline2 SEG2 seg2_a VDDD VSS sg13g2_buf_2
xline3 SEG3 seg3_a VDDD VSS sg13g2_buf_2
xline4 SEG4 seg4_a VDDD VSS sg13g2_buf_2
xline5 SEG5 seg5_a VDDD VSS sg13g2_buf_2
xline6 SEG6 seg6_a VDDD VSS sg13g2_buf_2
xline7 SEG7 seg7_a VDDD VSS sg13g2_buf_2
xline8 SEG8 seg8_a VDDD VSS sg13g2_buf_2
xline9 SEG9 seg9_a VDDD VSS sg13g2_buf_2
xline10 SEG10 seg10_a VDDD VSS sg13g2_buf_2
xline11 SEG11 seg11_a VDDD VSS sg13g2_buf_2
xline12 SEG12 seg12_a VDDD VSS sg13g2_buf_2
xline13 SEG13 seg13_a VDDD VSS sg13g2_buf_2
xline14 SEG14 seg14_a VDDD VSS sg13g2_buf_2
xline15 SEG15 seg15_a VDDD VSS sg13g2_buf_2
xline16 SEG16 seg16_a VDDD VSS sg13g2_buf_2
xline17 SEG17 seg17_a VDDD VSS sg13g2_buf_2
xline18 SEG18 seg18_a VDDD VSS sg13g2_buf_2

* clock tree to the drivers, ten and nine loads
xclock_root clock CLK VDDD VSS sg13g2_buf_2
xclock_a clock_a clock VDDD VSS sg13g2_buf_2
xclock_b clock_b clock VDDD VSS sg13g2_buf_2

* latch drivers
xdriver0 VDDD VSS clock_a SEG0 SW0 DW0 ramp_driver
xdriver1 VDDD VSS clock_a SEG1 SW1 DW1 ramp_driver
xdriver2 VDDD VSS clock_a SEG2 SW2 DW2 ramp_driver
xdriver3 VDDD VSS clock_a SEG3 SW3 DW3 ramp_driver
xdriver4 VDDD VSS clock_a SEG4 SW4 DW4 ramp_driver
xdriver5 VDDD VSS clock_a SEG5 SW5 DW5 ramp_driver
xdriver6 VDDD VSS clock_a SEG6 SW6 DW6 ramp_driver
xdriver7 VDDD VSS clock_a SEG7 SW7 DW7 ramp_driver
xdriver8 VDDD VSS clock_a SEG8 SW8 DW8 ramp_driver
xdriver9 VDDD VSS clock_a SEG9 SW9 DW9 ramp_driver
xdriver10 VDDD VSS clock_b SEG10 SW10 DW10 ramp_driver
xdriver11 VDDD VSS clock_b SEG11 SW11 DW11 ramp_driver
xdriver12 VDDD VSS clock_b SEG12 SW12 DW12 ramp_driver
xdriver13 VDDD VSS clock_b SEG13 SW13 DW13 ramp_driver
xdriver14 VDDD VSS clock_b SEG14 SW14 DW14 ramp_driver
xdriver15 VDDD VSS clock_b SEG15 SW15 DW15 ramp_driver
xdriver16 VDDD VSS clock_b SEG16 SW16 DW16 ramp_driver
xdriver17 VDDD VSS clock_b SEG17 SW17 DW17 ramp_driver
xdriver18 VDDD VSS clock_b SEG18 SW18 DW18 ramp_driver

* wire estimates
cw_out OUT VSS 20f
cw_iout IOUT VSS 20f
.ends
