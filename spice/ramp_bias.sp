.subckt ramp_bias VDDA VDDD VSS IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC GX
* power-down level shifter, vddd to vdda
xpd_inp pd_bar_d PD VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xpd_inn pd_bar_d PD VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* pull-downs win against the cross-coupled pair with vddd 1.08 v and vdda 1.32 v
xls_na ls_a PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xls_nb ls_b pd_bar_d VSS VSS sg13_lv_nmos w=1u l=0.13u
xls_pa ls_a ls_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xls_pb ls_b ls_a VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xpd_bufp pd_a ls_a VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xpd_bufn pd_a ls_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpdb_bufp PDB_A pd_a VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xpdb_bufn PDB_A pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reference, two vbns units as a diode on the pin
* the pin sits one vgs up, so a cascoded source on a 1.08 v rail can feed it
* the sinks that set vbp and vbpf cascode on a line of their own, which holds their units at the diode's vds
xref IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u m=2
xvbns_on IREF PDB_A VBNS VSS sg13_lv_nmos w=1u l=0.13u
xvbns_off VBNS pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* cascode gate, two units in series at the reference's density
* fed by a pmos mirror from a sink on the pin, since a vbpf unit is still off when
* the wake starts, and with one the line fell to 30 mv at ss_cold and vbp undershot
xcascode_bias_sink cascode_bias_low IREF VSS VSS sg13_lv_nmos w=2u l=2u
xcascode_bias_on cascode_bias PDB_A cascode_bias_low VSS sg13_lv_nmos w=1u l=0.13u
xcascode_bias_dio cascode_bias cascode_bias VDDA VDDA sg13_lv_pmos w=4u l=1u
xcascode_bias_off cascode_bias PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xcascode_src ref_cascode cascode_bias VDDA VDDA sg13_lv_pmos w=4u l=1u
xcascode_dio ref_cascode ref_cascode cascode_mid VSS sg13_lv_nmos w=1.5u l=1u
xcascode_ref cascode_mid cascode_mid VSS VSS sg13_lv_nmos w=1.5u l=1u
* joined to the pin in power-down, where the mirror is off
xcascode_pd_n ref_cascode pd_a IREF VSS sg13_lv_nmos w=0.5u l=0.13u
xcascode_pd_p ref_cascode PDB_A IREF VDDA sg13_lv_pmos w=0.5u l=0.13u
xcascode_mid_off cascode_mid pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* array replica at 20 ua, 51 units of the cell source and cascode
xrep_src rep_s VBP VDDA VDDA sg13_lv_pmos w=2u l=4u m=51
xrep_cas VBP VBPC rep_s VDDA sg13_lv_pmos w=0.8u l=0.5u m=51
xrep_sink rep_d VBNS VSS VSS sg13_lv_nmos w=2u l=1u m=4
xrep_sink_cascode VBP ref_cascode rep_d VSS sg13_lv_nmos w=2u l=1u m=4
xvbp_off VBP PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xrep_s_off rep_s PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* cascode gate, unit source drain held 0.25 v below vdda
xvbpc_res VDDA vbpc_s VSS rppd w=1u l=96u
xvbpc_dio VBPC VBPC vbpc_s VDDA sg13_lv_pmos w=0.8u l=0.5u m=26
xvbpc_sink VBPC VBNS VSS VSS sg13_lv_nmos w=2u l=1u m=2
xvbpc_off VBPC PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* follower current units, 10 ua each
* three units, so that vbpf, which carries about 16 pf, recovers from the wake
* helper's landing error in about 50 ns; with one unit the tail was 160 ns at ff_hot
xvbpf_dio VBPF VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u m=3
xvbpf_sink vbpf_d VBNS VSS VSS sg13_lv_nmos w=2u l=1u m=6
xvbpf_sink_cascode VBPF ref_cascode vbpf_d VSS sg13_lv_nmos w=2u l=1u m=6
xvbpf_off VBPF PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
* decoupling, x couples into vbpf through the gate-drain capacitance of ib
xvbpf_cap VDDA VBPF VDDA VDDA sg13_lv_pmos w=20u l=10u m=6

* m1 replica over an m3 replica at twice its code-0 density, so the summing node
* tracks the m3 gate about 60 mv higher, which keeps m3c in saturation at ff_hot
xvbn_src VBN VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u m=2
xvbn_dio VBN VBN vbn_s VSS sg13_lv_nmos w=12u l=0.3u
xvbn_ref vbn_s vbn_s VSS VSS sg13_lv_nmos w=5u l=0.5u
xvbn_off VBN pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvbn_s_off vbn_s pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvbn_cap VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u

* m1 cascode replica, m1 keeps about 0.14 v over the same m3 replica
xvbnf_src VBNF VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u m=2
xvbnf_dio VBNF VBNF vbnf_s VSS sg13_lv_nmos w=10.6u l=0.3u
xvbnf_res vbnf_s vbnf_r VSS rppd w=2u l=47u
xvbnf_ref vbnf_r vbnf_r VSS VSS sg13_lv_nmos w=5u l=0.5u
xvbnf_off VBNF pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvbnf_r_off vbnf_r pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvbnf_cap VSS VBNF VSS VSS sg13_lv_nmos w=10u l=10u

* second cascode of m5, its source held near 0.36 v by a resistor rather than
* a diode, since iout falls at ss_cold and node_5 needs its margin at ff_hot;
* on its own line so the m5 signal does not reach the m1 gate
xvbnk_src VBNK VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u
xvbnk_dio VBNK VBNK vbnk_s VSS sg13_lv_nmos w=10u l=0.3u
xvbnk_res vbnk_s VSS VSS rppd w=1u l=115u
xvbnk_off VBNK pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvbnk_cap VSS VBNK VSS VSS sg13_lv_nmos w=10u l=5u

* output stage sinks and their cascode gate, a reference stack of their own
* the output stage's drains swing at every step, and on vbns and iref their kick
* reached the array replica sink and left vbp with a slow tail
xvbno_src VBNOC VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u
xvbno_cascode VBNOC VBNOC VBNO VSS sg13_lv_nmos w=2u l=1u m=2
xvbno_dio VBNO VBNO VSS VSS sg13_lv_nmos w=2u l=1u m=2
xvbno_off VBNO pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvbnoc_off VBNOC pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* m3 cascode replica at 200 ua density over 0.15 v
xvbnc_src VBNC VBPF VDDA VDDA sg13_lv_pmos w=16u l=1u
xvbnc_dio VBNC VBNC vbnc_s VSS sg13_lv_nmos w=4u l=0.3u
xvbnc_res vbnc_s VSS VSS rppd w=1u l=47u
xvbnc_off VBNC pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xvbnc_cap VSS VBNC VSS VSS sg13_lv_nmos w=10u l=10u

* wake pulse, about 100 ns, a ramp from vdda through a 5 ua sink
xtimer_pre timer PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xtimer_cap VSS timer VSS VSS sg13_lv_nmos w=10u l=10u
xtimer_sink timer VBNS VSS VSS sg13_lv_nmos w=2u l=1u
xwake_na wake_b PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xwake_nb wake_b timer VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
* the pdb_a device sits at the bottom, so wake_m is held low in run mode
xwake_nd wake_b timer wake_m VSS sg13_lv_nmos w=0.5u l=0.13u
xwake_nc wake_m PDB_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xwake_m_off wake_m PDB_A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xwake_p wake wake_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xwake_n wake wake_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* vbp helper, ten times the replica at its length and density
* its drain meets vbp only through the wake switch, so at the end of the pulse
* nothing is left to pull vbp while its gate rises
* the drain switch is a wide transmission gate, since at ss_cold a lone nmos
* passing a level near 0.55 v from a 1.08 v gate barely conducts
xhelp_p help_pd help_pg VDDA VDDA sg13_lv_pmos w=2u l=4u m=510
xhelp_pn help_pg wake VBP VSS sg13_lv_nmos w=16u l=0.13u
xhelp_pp help_pg wake_b VBP VDDA sg13_lv_pmos w=16u l=0.13u
* weak, so the gate switch opens long before the helper gate moves
xhelp_pr help_pg wake VDDA VDDA sg13_lv_pmos w=0.15u l=2u
* helper sinks on their own gate line, so the end of the pulse does not kick vbns
* they carry no cascode, so 35 units stand for 40 at the drain voltage of vbp
xhelp_gate_on IREF wake help_gate VSS sg13_lv_nmos w=1u l=0.13u
xhelp_gate_off help_gate wake_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhelp_ps help_pd help_gate VSS VSS sg13_lv_nmos w=2u l=1u m=35
xhelp_pw VBP wake help_pd VSS sg13_lv_nmos w=20u l=0.13u
xhelp_pwp VBP wake_b help_pd VDDA sg13_lv_pmos w=20u l=0.13u
* holds the helper drain at vdda between pulses in run mode, since off devices
* alone leave it without a dc level; weak, so it cannot lift vbp at the end of a
* pulse; in power-down it goes to vss instead, so the sink, which leaked 1.3 ua
* at ff_hot with vdda across it, sees none
xhelp_pk help_pd wake help_pk_mid VDDA sg13_lv_pmos w=0.15u l=2u
xhelp_pk_run help_pk_mid pd_a VDDA VDDA sg13_lv_pmos w=0.15u l=2u
xhelp_pk_sleep help_pd pd_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xhelp_pk_mid_off help_pk_mid pd_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* vbpf helper, ten units, wired the same way
* 18 uncascoded sinks stand for 20, which centres the landing error between
* ss_cold (helper strong) and ff_hot (helper weak)
xhelp_f help_fd help_fg VDDA VDDA sg13_lv_pmos w=16u l=1u m=10
xhelp_fn help_fg wake VBPF VSS sg13_lv_nmos w=2u l=0.13u
xhelp_fp help_fg wake_b VBPF VDDA sg13_lv_pmos w=2u l=0.13u
xhelp_fr help_fg wake VDDA VDDA sg13_lv_pmos w=0.15u l=2u
xhelp_fs help_fd help_gate VSS VSS sg13_lv_nmos w=2u l=1u m=18
xhelp_fw VBPF wake help_fd VSS sg13_lv_nmos w=20u l=0.13u
xhelp_fwp VBPF wake_b help_fd VDDA sg13_lv_pmos w=20u l=0.13u
xhelp_fk help_fd wake help_fk_mid VDDA sg13_lv_pmos w=0.15u l=2u
xhelp_fk_run help_fk_mid pd_a VDDA VDDA sg13_lv_pmos w=0.15u l=2u
xhelp_fk_sleep help_fd pd_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xhelp_fk_mid_off help_fk_mid pd_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* level-shift helper, half as much again sink current during the pulse
* the bypass capacitor of the follower's level shift is empty after power-down,
* and through the shift's 37 kohm alone it charged with a 140 ns time constant
* at ss_cold, which moved x and so the follower current through the output
* conductance of ib
xhelp_ls GX help_gate VSS VSS sg13_lv_nmos w=2u l=1u
* m3 gate low in power-down, and x with it through the shift, sum, node_1 and
* node_3 then sit between devices whose terminals are all near vss
xgx_off GX pd_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* wire estimates
cw_vbp VBP VDDA 50f
cw_vbpf VBPF VDDA 50f
cw_vbns VBNS VSS 50f
.ends
