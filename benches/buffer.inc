* summing-node input impedance at 10 MHz, codes 0, 128 and 255; the blocks around ramp_core come from the deck
.include $ROOT/benches/supplies.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddd={vddd}
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC G3 ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT G3 G3 ramp_core
xoutput VDDA 0 IOUT OUT VBPF VBNO VBNOC PDB_A BOOST BOOST PEDESTAL PEDESTAL ramp_output
cload OUT 0 1p
iprobe 0 SUM dc 0 ac 1

* switch gates from kit cells, alter vsK to steer cell K into the summing node
.include $ROOT/benches/switch_gates.inc

.control
set num_threads=1
set high = "$&vddd"

ac lin 1 10meg 10meg
let zin = mag(v(SUM))
set z0 = "$&zin"

foreach k 0 1 2 3 4 5 6 7
  alter vs$k dc = $high
end
ac lin 1 10meg 10meg
let zin = mag(v(SUM))
set z128 = "$&zin"

foreach k 8 9 10 11 12 13 14 15 16 17 18
  alter vs$k dc = $high
end
ac lin 1 10meg 10meg
let zin = mag(v(SUM))
set z255 = "$&zin"

compose codes values $z0 $z128 $z255
let worst = vecmax(codes)
* figures go to a file, printed by meas.solution once the log shows every operating point converged
echo "zin_code0_ohm = $z0" > buffer.txt
echo "zin_code128_ohm = $z128" >> buffer.txt
echo "zin_code255_ohm = $z255" >> buffer.txt
echo "zin_ohm = $&worst" >> buffer.txt
.endc
.end
