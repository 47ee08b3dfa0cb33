loop: phase margin of every local loop by double injection, codes 0 and 255
.include $ROOT/benches/supplies.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddd={vddd}
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC GX ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT GX G3 ramp_core
xoutput VDDA 0 IOUT OUT VBPF VBNO VBNOC PDB_A BOOST BOOST_GATE PEDESTAL_AMP PEDESTAL_GATE ramp_output
cload OUT 0 1p

* each loop opened at the gate it drives: a voltage in series towards the gate,
* a current into the driving side
vinject_follower G3 GX dc 0 ac 0
iinject_follower 0 GX dc 0 ac 0
vinject_booster BOOST_GATE BOOST dc 0 ac 0
iinject_booster 0 BOOST dc 0 ac 0
vinject_pedestal PEDESTAL_GATE PEDESTAL_AMP dc 0 ac 0
iinject_pedestal 0 PEDESTAL_AMP dc 0 ac 0

* switch gates from kit cells, alter vsK to steer cell K into the summing node
.include $ROOT/benches/switch_gates.inc

.control
set num_threads=1
set high = "$&vddd"
set margins = ""
set names = ( follower booster pedestal )
set drivings = ( GX BOOST PEDESTAL_AMP )
set drivens = ( G3 BOOST_GATE PEDESTAL_GATE )

* figures go to a file, printed by meas.solution once the log shows every operating point converged
echo "# phase margin and crossover of each loop" > loop.txt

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

    * a measure that finds no crossing leaves these, so the margin fails its row
    let crossover = 0
    let phase_at_crossover = -360
    meas ac crossover when gain_db=0
    meas ac phase_at_crossover find phase when gain_db=0
    let margin = 180 + phase_at_crossover
    let crossover_mhz = crossover/1e6
    echo "{$name}_pm_code$code = $&margin" >> loop.txt
    echo "{$name}_fc_code{$code}_mhz = $&crossover_mhz" >> loop.txt
    set margins = "$margins $&margin"
  end
end

compose all values $margins
let worst = vecmin(all)
echo "phase_margin_deg = $&worst" >> loop.txt
.endc
.end
