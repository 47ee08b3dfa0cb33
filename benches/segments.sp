segments: nineteen cell currents into the held summing node, and the output path at the thermometer codes
.include $ROOT/benches/supplies.inc
.csparam vddd={vddd}

* blocks; the ammeter between the buffer and the output stage reads the m5 copy
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC G3 ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT_CORE G3 G3 ramp_core
viout IOUT IOUT_CORE 0
xoutput VDDA 0 IOUT OUT VBPF VBNO VBNOC PDB_A BOOST BOOST PEDESTAL PEDESTAL ramp_output
cload OUT 0 1p

* one swept index walks the gates through every state, so each operating point
* starts from its neighbour's: 0 is code 0, k + 1 is cell k alone, 20 to 23 are codes 64, 128, 192 and 255
* steerK is the share of cell K steered into the summing node, its gates at the rails through 1 kohm
vindex index 0 0
bsteer0 steer0 0 v = pwl(v(index), 0, 0, 1, 1, 2, 0, 19, 0, 20, 1, 23, 1)
bsum0 sum_gate0 0 v = {vddd} * (1 - v(steer0))
bdump0 dump_gate0 0 v = {vddd} * v(steer0)
rsum0 SW0 sum_gate0 1k
rdump0 DW0 dump_gate0 1k
bsteer1 steer1 0 v = pwl(v(index), 0, 0, 1, 0, 2, 1, 3, 0, 19, 0, 20, 1, 23, 1)
bsum1 sum_gate1 0 v = {vddd} * (1 - v(steer1))
bdump1 dump_gate1 0 v = {vddd} * v(steer1)
rsum1 SW1 sum_gate1 1k
rdump1 DW1 dump_gate1 1k
bsteer2 steer2 0 v = pwl(v(index), 0, 0, 2, 0, 3, 1, 4, 0, 19, 0, 20, 1, 23, 1)
bsum2 sum_gate2 0 v = {vddd} * (1 - v(steer2))
bdump2 dump_gate2 0 v = {vddd} * v(steer2)
rsum2 SW2 sum_gate2 1k
rdump2 DW2 dump_gate2 1k
bsteer3 steer3 0 v = pwl(v(index), 0, 0, 3, 0, 4, 1, 5, 0, 19, 0, 20, 1, 23, 1)
bsum3 sum_gate3 0 v = {vddd} * (1 - v(steer3))
bdump3 dump_gate3 0 v = {vddd} * v(steer3)
rsum3 SW3 sum_gate3 1k
rdump3 DW3 dump_gate3 1k
bsteer4 steer4 0 v = pwl(v(index), 0, 0, 4, 0, 5, 1, 6, 0, 20, 0, 21, 1, 23, 1)
bsum4 sum_gate4 0 v = {vddd} * (1 - v(steer4))
bdump4 dump_gate4 0 v = {vddd} * v(steer4)
rsum4 SW4 sum_gate4 1k
rdump4 DW4 dump_gate4 1k
bsteer5 steer5 0 v = pwl(v(index), 0, 0, 5, 0, 6, 1, 7, 0, 20, 0, 21, 1, 23, 1)
bsum5 sum_gate5 0 v = {vddd} * (1 - v(steer5))
bdump5 dump_gate5 0 v = {vddd} * v(steer5)
rsum5 SW5 sum_gate5 1k
rdump5 DW5 dump_gate5 1k
bsteer6 steer6 0 v = pwl(v(index), 0, 0, 6, 0, 7, 1, 8, 0, 20, 0, 21, 1, 23, 1)
bsum6 sum_gate6 0 v = {vddd} * (1 - v(steer6))
bdump6 dump_gate6 0 v = {vddd} * v(steer6)
rsum6 SW6 sum_gate6 1k
rdump6 DW6 dump_gate6 1k
bsteer7 steer7 0 v = pwl(v(index), 0, 0, 7, 0, 8, 1, 9, 0, 20, 0, 21, 1, 23, 1)
bsum7 sum_gate7 0 v = {vddd} * (1 - v(steer7))
bdump7 dump_gate7 0 v = {vddd} * v(steer7)
rsum7 SW7 sum_gate7 1k
rdump7 DW7 dump_gate7 1k
bsteer8 steer8 0 v = pwl(v(index), 0, 0, 8, 0, 9, 1, 10, 0, 21, 0, 22, 1, 23, 1)
bsum8 sum_gate8 0 v = {vddd} * (1 - v(steer8))
bdump8 dump_gate8 0 v = {vddd} * v(steer8)
rsum8 SW8 sum_gate8 1k
rdump8 DW8 dump_gate8 1k
bsteer9 steer9 0 v = pwl(v(index), 0, 0, 9, 0, 10, 1, 11, 0, 21, 0, 22, 1, 23, 1)
bsum9 sum_gate9 0 v = {vddd} * (1 - v(steer9))
bdump9 dump_gate9 0 v = {vddd} * v(steer9)
rsum9 SW9 sum_gate9 1k
rdump9 DW9 dump_gate9 1k
bsteer10 steer10 0 v = pwl(v(index), 0, 0, 10, 0, 11, 1, 12, 0, 21, 0, 22, 1, 23, 1)
bsum10 sum_gate10 0 v = {vddd} * (1 - v(steer10))
bdump10 dump_gate10 0 v = {vddd} * v(steer10)
rsum10 SW10 sum_gate10 1k
rdump10 DW10 dump_gate10 1k
bsteer11 steer11 0 v = pwl(v(index), 0, 0, 11, 0, 12, 1, 13, 0, 21, 0, 22, 1, 23, 1)
bsum11 sum_gate11 0 v = {vddd} * (1 - v(steer11))
bdump11 dump_gate11 0 v = {vddd} * v(steer11)
rsum11 SW11 sum_gate11 1k
rdump11 DW11 dump_gate11 1k
bsteer12 steer12 0 v = pwl(v(index), 0, 0, 12, 0, 13, 1, 14, 0, 22, 0, 23, 1)
bsum12 sum_gate12 0 v = {vddd} * (1 - v(steer12))
bdump12 dump_gate12 0 v = {vddd} * v(steer12)
rsum12 SW12 sum_gate12 1k
rdump12 DW12 dump_gate12 1k
bsteer13 steer13 0 v = pwl(v(index), 0, 0, 13, 0, 14, 1, 15, 0, 22, 0, 23, 1)
bsum13 sum_gate13 0 v = {vddd} * (1 - v(steer13))
bdump13 dump_gate13 0 v = {vddd} * v(steer13)
rsum13 SW13 sum_gate13 1k
rdump13 DW13 dump_gate13 1k
bsteer14 steer14 0 v = pwl(v(index), 0, 0, 14, 0, 15, 1, 16, 0, 22, 0, 23, 1)
bsum14 sum_gate14 0 v = {vddd} * (1 - v(steer14))
bdump14 dump_gate14 0 v = {vddd} * v(steer14)
rsum14 SW14 sum_gate14 1k
rdump14 DW14 dump_gate14 1k
bsteer15 steer15 0 v = pwl(v(index), 0, 0, 15, 0, 16, 1, 17, 0, 22, 0, 23, 1)
bsum15 sum_gate15 0 v = {vddd} * (1 - v(steer15))
bdump15 dump_gate15 0 v = {vddd} * v(steer15)
rsum15 SW15 sum_gate15 1k
rdump15 DW15 dump_gate15 1k
bsteer16 steer16 0 v = pwl(v(index), 0, 0, 16, 0, 17, 1, 18, 0, 22, 0, 23, 1)
bsum16 sum_gate16 0 v = {vddd} * (1 - v(steer16))
bdump16 dump_gate16 0 v = {vddd} * v(steer16)
rsum16 SW16 sum_gate16 1k
rdump16 DW16 dump_gate16 1k
bsteer17 steer17 0 v = pwl(v(index), 0, 0, 17, 0, 18, 1, 19, 0, 22, 0, 23, 1)
bsum17 sum_gate17 0 v = {vddd} * (1 - v(steer17))
bdump17 dump_gate17 0 v = {vddd} * v(steer17)
rsum17 SW17 sum_gate17 1k
rdump17 DW17 dump_gate17 1k
bsteer18 steer18 0 v = pwl(v(index), 0, 0, 18, 0, 19, 1, 20, 0, 22, 0, 23, 1)
bsum18 sum_gate18 0 v = {vddd} * (1 - v(steer18))
bdump18 dump_gate18 0 v = {vddd} * v(steer18)
rsum18 SW18 sum_gate18 1k
rdump18 DW18 dump_gate18 1k

.control
set num_threads=1
option reltol=1e-5

* twenty steps between states keep every point within reach of newton from the
* last; at ten, ff_hot fell back to gmin stepping at a dozen points a run
option itl2=200
dc vindex 0 23 0.05
let sink = i(viout)
let level = v(OUT)

let offset = sink[0]
echo "offset $&offset" > segments.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let current = sink[20*($k + 1)] - offset
  echo "seg$k $&current" >> segments.txt
end

echo "# code iout out" > path.txt
set codes = ( 0 64 128 192 255 )
set states = ( 0 20 21 22 23 )
foreach index 1 2 3 4 5
  let point = 20*$states[$index]
  let current = sink[point]
  let output = level[point]
  echo "$codes[$index] $&current $&output" >> path.txt
end
.endc
.end
