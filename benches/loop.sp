loop: phase margin of every local loop by double injection, codes 0 and 255
.include $ROOT/benches/supplies.inc
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddd={vddd}
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT GX G3 ramp_core
xoutput VDDA 0 IOUT OUT VBPF VBNS IREF PDB_A BOOST BOOST_GATE PEDESTAL_AMP PEDESTAL_GATE ramp_output
cload OUT 0 1p

* each loop opened at the gate it drives: a voltage in series towards the gate,
* a current into the driving side
vinject_follower G3 GX dc 0 ac 0
iinject_follower 0 GX dc 0 ac 0
vinject_booster BOOST_GATE BOOST dc 0 ac 0
iinject_booster 0 BOOST dc 0 ac 0
vinject_pedestal PEDESTAL_GATE PEDESTAL_AMP dc 0 ac 0
iinject_pedestal 0 PEDESTAL_AMP dc 0 ac 0

* switch gates from kit cells; a high level on s steers the cell into the summing node
vs0 s0 0 0
xdump0 DW0 s0 VDDD 0 sg13g2_buf_2
xsum0 SW0 s0 VDDD 0 sg13g2_inv_2
vs1 s1 0 0
xdump1 DW1 s1 VDDD 0 sg13g2_buf_2
xsum1 SW1 s1 VDDD 0 sg13g2_inv_2
vs2 s2 0 0
xdump2 DW2 s2 VDDD 0 sg13g2_buf_2
xsum2 SW2 s2 VDDD 0 sg13g2_inv_2
vs3 s3 0 0
xdump3 DW3 s3 VDDD 0 sg13g2_buf_2
xsum3 SW3 s3 VDDD 0 sg13g2_inv_2
vs4 s4 0 0
xdump4 DW4 s4 VDDD 0 sg13g2_buf_2
xsum4 SW4 s4 VDDD 0 sg13g2_inv_2
vs5 s5 0 0
xdump5 DW5 s5 VDDD 0 sg13g2_buf_2
xsum5 SW5 s5 VDDD 0 sg13g2_inv_2
vs6 s6 0 0
xdump6 DW6 s6 VDDD 0 sg13g2_buf_2
xsum6 SW6 s6 VDDD 0 sg13g2_inv_2
vs7 s7 0 0
xdump7 DW7 s7 VDDD 0 sg13g2_buf_2
xsum7 SW7 s7 VDDD 0 sg13g2_inv_2
vs8 s8 0 0
xdump8 DW8 s8 VDDD 0 sg13g2_buf_2
xsum8 SW8 s8 VDDD 0 sg13g2_inv_2
vs9 s9 0 0
xdump9 DW9 s9 VDDD 0 sg13g2_buf_2
xsum9 SW9 s9 VDDD 0 sg13g2_inv_2
vs10 s10 0 0
xdump10 DW10 s10 VDDD 0 sg13g2_buf_2
xsum10 SW10 s10 VDDD 0 sg13g2_inv_2
vs11 s11 0 0
xdump11 DW11 s11 VDDD 0 sg13g2_buf_2
xsum11 SW11 s11 VDDD 0 sg13g2_inv_2
vs12 s12 0 0
xdump12 DW12 s12 VDDD 0 sg13g2_buf_2
xsum12 SW12 s12 VDDD 0 sg13g2_inv_2
vs13 s13 0 0
xdump13 DW13 s13 VDDD 0 sg13g2_buf_2
xsum13 SW13 s13 VDDD 0 sg13g2_inv_2
vs14 s14 0 0
xdump14 DW14 s14 VDDD 0 sg13g2_buf_2
xsum14 SW14 s14 VDDD 0 sg13g2_inv_2
vs15 s15 0 0
xdump15 DW15 s15 VDDD 0 sg13g2_buf_2
xsum15 SW15 s15 VDDD 0 sg13g2_inv_2
vs16 s16 0 0
xdump16 DW16 s16 VDDD 0 sg13g2_buf_2
xsum16 SW16 s16 VDDD 0 sg13g2_inv_2
vs17 s17 0 0
xdump17 DW17 s17 VDDD 0 sg13g2_buf_2
xsum17 SW17 s17 VDDD 0 sg13g2_inv_2
vs18 s18 0 0
xdump18 DW18 s18 VDDD 0 sg13g2_buf_2
xsum18 SW18 s18 VDDD 0 sg13g2_inv_2

.control
set num_threads=1
set high = "$&vddd"
set margins = ""
set names = ( follower booster pedestal )
set drivings = ( GX BOOST PEDESTAL_AMP )
set drivens = ( G3 BOOST_GATE PEDESTAL_GATE )

foreach code 0 255
  if $code = 255
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
      alter vs$k dc = $high
    end
  end

  foreach index 1 2 3
    set name = $names[$index]
    set driving = $drivings[$index]
    set driven = $drivens[$index]

    * voltage injection, then current injection (middlebrook)
    alter vinject_$name ac = 1
    ac dec 20 1e4 1e10
    let voltage_ratio = -v($driving)/v($driven)
    set voltage_plot = $curplot
    alter vinject_$name ac = 0
    alter iinject_$name ac = 1
    ac dec 20 1e4 1e10
    alter iinject_$name ac = 0
    let forward = -i(vinject_$name)
    let current_ratio = (1 - forward)/forward
    let gain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac crossover when gain_db=0
    meas ac phase_at_crossover find phase when gain_db=0
    let margin = 180 + phase_at_crossover
    echo "{$name}_pm_code$code = $&margin"
    set margins = "$margins $&margin"
  end
end

compose all values $margins
let worst = vecmin(all)
echo "phase_margin_deg = $&worst"
.endc
.end
