output_path: IOUT to OUT of the output stage, the core at code 0 and a sink beside it swept from 0 to 40 uA
.include $ROOT/benches/supplies.inc
.csparam vddd={vddd}

* blocks in the order of the top level, so a seed draws the same mismatch here
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC G3 ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT_CORE G3 G3 ramp_core
viout IOUT IOUT_CORE 0
xoutput VDDA 0 IOUT OUT VBPF VBNO VBNOC PDB_A BOOST BOOST PEDESTAL PEDESTAL ramp_output
cload OUT 0 1p

* every cell dumped
vsum0 SW0 0 {vddd}
vsum1 SW1 0 {vddd}
vsum2 SW2 0 {vddd}
vsum3 SW3 0 {vddd}
vsum4 SW4 0 {vddd}
vsum5 SW5 0 {vddd}
vsum6 SW6 0 {vddd}
vsum7 SW7 0 {vddd}
vsum8 SW8 0 {vddd}
vsum9 SW9 0 {vddd}
vsum10 SW10 0 {vddd}
vsum11 SW11 0 {vddd}
vsum12 SW12 0 {vddd}
vsum13 SW13 0 {vddd}
vsum14 SW14 0 {vddd}
vsum15 SW15 0 {vddd}
vsum16 SW16 0 {vddd}
vsum17 SW17 0 {vddd}
vsum18 SW18 0 {vddd}
vdump0 DW0 0 0
vdump1 DW1 0 0
vdump2 DW2 0 0
vdump3 DW3 0 0
vdump4 DW4 0 0
vdump5 DW5 0 0
vdump6 DW6 0 0
vdump7 DW7 0 0
vdump8 DW8 0 0
vdump9 DW9 0 0
vdump10 DW10 0 0
vdump11 DW11 0 0
vdump12 DW12 0 0
vdump13 DW13 0 0
vdump14 DW14 0 0
vdump15 DW15 0 0
vdump16 DW16 0 0
vdump17 DW17 0 0
vdump18 DW18 0 0

* the array's share of IOUT, beyond the copy's own code-0 current
isink IOUT 0 dc 0

.control
set num_threads=1
option reltol=1e-5 itl2=200
save i(viout) v(OUT) v(SUM)
dc isink 0 40u 1u
* the x column is the swept sink, so IOUT is that plus the copy's i(viout)
wrdata output_path.txt i(viout) v(OUT)

* figures go to a file, printed by meas.solution once the log shows every operating point converged
let sum_code0 = v(SUM)[0]
let iout_code0 = i(viout)[0]*1e6
let out_code0 = v(OUT)[0]
echo "sum_code0_v = $&sum_code0" > output_path_figures.txt
echo "iout_code0_ua = $&iout_code0" >> output_path_figures.txt
echo "out_code0_v = $&out_code0" >> output_path_figures.txt
.endc
.end
