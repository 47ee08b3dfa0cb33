.subckt ramp_output VDDA VSS IOUT OUT VBPF VBNS VBNSC PDB_A BOOST BOOST_GATE PEDESTAL_AMP PEDESTAL_GATE

* mirror input, low-voltage cascode with its gate line on iout
* runs from 10 to 35 ua only, so a threshold offset between the sides, which
* bends the ramp through gm, sees a narrow range of gm; 0.5 um keeps that error
* small while the full-scale step at ss_hot stays within 40 ns
* one instance a finger, so each finger draws its own length as it will be drawn
xmirror_in1 drain_in IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_in2 drain_in IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_in3 drain_in IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xcascode_in IOUT cascode_gate drain_in VDDA sg13_lv_pmos w=5u l=0.2u m=4

* mirror output, ratio 8, regulated cascode into the load
xmirror_out1 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out2 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out3 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out4 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out5 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out6 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out7 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out8 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out9 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out10 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out11 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out12 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out13 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out14 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out15 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out16 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out17 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out18 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out19 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out20 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out21 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out22 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out23 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xmirror_out24 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u

* output sink, takes the mirror's code-0 current back out ahead of the load,
* where it has the headroom that out lacks at 0.1 v
xsink_out1 sink_low VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xsink_out2 sink_low VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xsink_out3 sink_low VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xsink_out4 sink_low VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xsink_out5 sink_low VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xsink_out6 sink_low VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xsink_out7 sink_low VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xsink_out_cascode drain_out VBNSC sink_low VSS sg13_lv_nmos w=2u l=1u m=7

* bulk on vdda, a well on drain_out would cost the booster 15 degrees at code 0
xcascode_out OUT BOOST_GATE drain_out VDDA sg13_lv_pmos w=5u l=0.13u m=16

* load, 9.5 squares of rppd for 2.5 kohm at tt
* 2 um wide, so 270 uA stays far below the kit limit of 1.2 mA per um of width
xload OUT VSS VSS rppd w=2u l=19.08u

* pedestal source
* vbpf units, like ib, so a disturbance on vbpf moves ib and i_c the same way;
* four units leave about 10 ua of the m5 copy in the mirror at code 0, and no
* separate floor source adds its own mismatch to that residue
* one instance a unit, so each unit draws its own mismatch as it will be drawn
xpedestal1 pedestal VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u
xpedestal2 pedestal VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u
xpedestal3 pedestal VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u
xpedestal4 pedestal VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u
xpedestal_cascode IOUT PEDESTAL_GATE pedestal VDDA sg13_lv_pmos w=5u l=0.2u m=4

* pedestal cascode regulation, holds the unit drains at bias_pc plus one vsg
* iout runs within 0.3 v of vdda at ff_hot code 0, where a plain cascode would
* sit in triode
xpedestal_sense sense bias_pc pedestal VDDA sg13_lv_pmos w=2u l=0.5u
xsense_diode sense sense VSS VSS sg13_lv_nmos w=0.5u l=1u
xsense_amp PEDESTAL_AMP sense VSS VSS sg13_lv_nmos w=0.5u l=1u
xsense_load PEDESTAL_AMP bias_p VDDA VDDA sg13_lv_pmos w=1u l=0.5u m=2
* returns the sense and level shift currents
xreturn pedestal bias_p VDDA VDDA sg13_lv_pmos w=1u l=0.5u m=4

* input cascode gate, about 0.2 v below iout
* a fixed gate would squeeze drain_in at code 255 or the cascode at code 0 at
* ff_hot, so the gate follows iout
xshift IOUT cascode_gate VSS rppd w=0.5u l=165u
xshift_bypass IOUT cascode_gate cap_cmim w=7u l=7u
xshift_sink cascode_gate VBNS shift_mid VSS sg13_lv_nmos w=2u l=1u
xshift_sink_low shift_mid VBNS VSS VSS sg13_lv_nmos w=2u l=1u

* pmos bias, two series units give half the vbns unit current
* small devices on bias_p and bias_pc, so they recharge within about 15 ns
* after power-down
xbias_p_sink bias_p VBNS bias_p_mid VSS sg13_lv_nmos w=2u l=1u
xbias_p_sink_low bias_p_mid VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xbias_p_diode bias_p bias_p VDDA VDDA sg13_lv_pmos w=1u l=0.5u m=2
xbias_pc_sink bias_pc VBNS bias_pc_mid VSS sg13_lv_nmos w=2u l=1u
xbias_pc_sink_low bias_pc_mid VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xbias_pc_top bias_pc_top bias_pc VDDA VDDA sg13_lv_pmos w=0.5u l=1u
xbias_pc_diode bias_pc bias_pc bias_pc_top VDDA sg13_lv_pmos w=2u l=0.5u m=2

* booster, nmos pair folded into pmos cascodes
* the inputs sit near vdda - 0.2 v while boost must reach 0.35 v at ss_hot,
* below any nmos pair tail, so the pair is folded into a cascoded nmos mirror
xtail tail VBNS tail_mid VSS sg13_lv_nmos w=2u l=1u m=2
xtail_low tail_mid VBNS VSS VSS sg13_lv_nmos w=2u l=1u m=2
xpair_in fold_in drain_in tail VSS sg13_lv_nmos w=4u l=0.5u
xpair_out fold_out drain_out tail VSS sg13_lv_nmos w=4u l=0.5u
xfold_in fold_in bias_p VDDA VDDA sg13_lv_pmos w=1u l=0.5u m=4
xfold_out fold_out bias_p VDDA VDDA sg13_lv_pmos w=1u l=0.5u m=4
xfold_cascode_in load_in bias_pc fold_in VDDA sg13_lv_pmos w=4u l=0.5u
xfold_cascode_out BOOST bias_pc fold_out VDDA sg13_lv_pmos w=4u l=0.5u
xload_in load_in_low load_in VSS VSS sg13_lv_nmos w=1u l=1u
xload_in_cascode load_in VBNS load_in_low VSS sg13_lv_nmos w=8u l=1u
xload_out load_out_low load_in VSS VSS sg13_lv_nmos w=1u l=1u
xload_out_cascode BOOST VBNS load_out_low VSS sg13_lv_nmos w=8u l=1u

* output cascode off in power-down, so the mirror's leakage does not reach the load
xsleep_off BOOST_GATE PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* power-down levels, so that no node is held only by off devices
* drain_out, load_in and tail go low: pinned high, the output cascode and the
* booster loads leaked 0.3 ua each at ff_hot; fold_out and load_out_low, left
* between off devices once those are low, go low with them
xpd_inv_p pd_local PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xpd_inv_n pd_local PDB_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xiout_off IOUT PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xdrain_in_off drain_in PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xdrain_out_off drain_out pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xunits_off pedestal PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xpedestal_off PEDESTAL_AMP PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xsense_off sense pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbias_p_off bias_p PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xbias_pc_off bias_pc PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xbias_pc_top_off bias_pc_top PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xtail_off tail pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xload_in_off load_in pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xfold_out_off fold_out pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xload_out_off load_out_low pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* midpoints of the sink stacks, left between two off devices once vbns is low
xsink_low_off sink_low pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xshift_mid_off shift_mid pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbias_p_mid_off bias_p_mid pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbias_pc_mid_off bias_pc_mid pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtail_mid_off tail_mid pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xload_in_low_off load_in_low pd_local VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* compensation for 60 degrees at code 0
xboost_comp BOOST VDDA cap_cmim w=7u l=7u

* wire estimates
cgate_wire IOUT VSS 30f
cout_wire OUT VSS 20f
.ends
