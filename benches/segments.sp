segments: nineteen cell currents into the held summing node, and the output path at the thermometer codes
.include $ROOT/benches/supplies.inc
.csparam vddd={vddd}

* blocks; the ammeter between the buffer and the output stage reads the m5 copy
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT_CORE G3 G3 ramp_core
viout IOUT IOUT_CORE 0
xoutput VDDA 0 IOUT OUT VBPF VBNS IREF PDB_A BOOST BOOST PEDESTAL PEDESTAL ramp_output
cload OUT 0 1p

* switch gates at the rails through 1 kohm; a high level on s steers the cell into the summing node
vs0 s0 0 0
vd0 d0 0 {vddd}
rsum0 SW0 d0 1k
rdump0 DW0 s0 1k
vs1 s1 0 0
vd1 d1 0 {vddd}
rsum1 SW1 d1 1k
rdump1 DW1 s1 1k
vs2 s2 0 0
vd2 d2 0 {vddd}
rsum2 SW2 d2 1k
rdump2 DW2 s2 1k
vs3 s3 0 0
vd3 d3 0 {vddd}
rsum3 SW3 d3 1k
rdump3 DW3 s3 1k
vs4 s4 0 0
vd4 d4 0 {vddd}
rsum4 SW4 d4 1k
rdump4 DW4 s4 1k
vs5 s5 0 0
vd5 d5 0 {vddd}
rsum5 SW5 d5 1k
rdump5 DW5 s5 1k
vs6 s6 0 0
vd6 d6 0 {vddd}
rsum6 SW6 d6 1k
rdump6 DW6 s6 1k
vs7 s7 0 0
vd7 d7 0 {vddd}
rsum7 SW7 d7 1k
rdump7 DW7 s7 1k
vs8 s8 0 0
vd8 d8 0 {vddd}
rsum8 SW8 d8 1k
rdump8 DW8 s8 1k
vs9 s9 0 0
vd9 d9 0 {vddd}
rsum9 SW9 d9 1k
rdump9 DW9 s9 1k
vs10 s10 0 0
vd10 d10 0 {vddd}
rsum10 SW10 d10 1k
rdump10 DW10 s10 1k
vs11 s11 0 0
vd11 d11 0 {vddd}
rsum11 SW11 d11 1k
rdump11 DW11 s11 1k
vs12 s12 0 0
vd12 d12 0 {vddd}
rsum12 SW12 d12 1k
rdump12 DW12 s12 1k
vs13 s13 0 0
vd13 d13 0 {vddd}
rsum13 SW13 d13 1k
rdump13 DW13 s13 1k
vs14 s14 0 0
vd14 d14 0 {vddd}
rsum14 SW14 d14 1k
rdump14 DW14 s14 1k
vs15 s15 0 0
vd15 d15 0 {vddd}
rsum15 SW15 d15 1k
rdump15 DW15 s15 1k
vs16 s16 0 0
vd16 d16 0 {vddd}
rsum16 SW16 d16 1k
rdump16 DW16 s16 1k
vs17 s17 0 0
vd17 d17 0 {vddd}
rsum17 SW17 d17 1k
rdump17 DW17 s17 1k
vs18 s18 0 0
vd18 d18 0 {vddd}
rsum18 SW18 d18 1k
rdump18 DW18 s18 1k

.control
set num_threads=1
option reltol=1e-5
set high = "$&vddd"

* all cells dumped, then one at a time
op
let sink = i(viout)
set offset = "$&sink"
echo "offset $offset" > segments.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  alter vs$k dc = $high
  alter vd$k dc = 0
  op
  let current = i(viout) - $offset
  echo "seg$k $&current" >> segments.txt
  alter vs$k dc = 0
  alter vd$k dc = $high
end

* output path at codes 0, 64, 128, 192 and 255
echo "# code iout out" > path.txt
op
let sink = i(viout)
let level = v(OUT)
echo "0 $&sink $&level" >> path.txt
foreach code 64 128 192 255
  if $code = 255
    foreach k 12 13 14 15 16 17 18
      alter vs$k dc = $high
      alter vd$k dc = 0
    end
  else
    foreach k 0 1 2 3
      let cell = $code/16 - 4 + $k
      set cell = "$&cell"
      alter vs$cell dc = $high
      alter vd$cell dc = 0
    end
  end
  op
  let sink = i(viout)
  let level = v(OUT)
  echo "$code $&sink $&level" >> path.txt
end
.endc
.end
