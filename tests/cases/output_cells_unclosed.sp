* synthetic cells
.subckt follower VDDA VSS SUM IOUT BIAS
xib X BIAS VDDA VDDA sg13_lv_pmos w=16u l=1u m=20
xm1 X SUM VSS VSS sg13_lv_nmos
+ w=90u l=0.3u
xm5 IOUT X VSS VSS sg13_lv_nmos w={max(1, 2) * 1u} l=0.5u $ inline comment
rshift X VSS 10k
.ends
.subckt wrapper VDDA VSS SUM IOUT BIAS
xbuffer VDDA VSS SUM IOUT BIAS follower
cdump SUM VSS 1p
.ends
.subckt stage VDDA VSS IOUT OUT BIAS
xin1 drain_in IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xin2 drain_in IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xcascode IOUT gate drain_in VDDA sg13_lv_pmos w=5u l=0.2u m=4
xout1 drain_out IOUT VDDA VDDA sg13_lv_pmos w=5u l=0.5u
xcascode_out OUT gate drain_out VDDA sg13_lv_pmos w=5u l=0.13u
xsink IOUT BIAS VSS VSS sg13_lv_nmos w=2u l=1u
xload OUT VSS VSS rppd w=2u l=19u
