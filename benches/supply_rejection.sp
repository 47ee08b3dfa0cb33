supply rejection: ripple on VDDA and on VDDD to OUT at static codes 0, 128 and 255
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddd={vddd}

* supplies; each carries the ac input in turn, the reference supply none
vdda VDDA 0 dc {vdd} ac 1
vddd VDDD 0 dc {vddd} ac 0
vref_supply vref 0 1.5
iref vref IREF dc 10u
rref vref IREF 10meg
cref vref IREF 1p

* blocks as in the noise bench
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC G3 ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT G3 G3 ramp_core
xoutput VDDA 0 IOUT OUT VBPF VBNO VBNOC PDB_A BOOST BOOST PEDESTAL PEDESTAL ramp_output
cload OUT 0 1p

* the switch gates swing between VSS and VDDD, as the latch drivers' do
.include $ROOT/benches/switch_gates.inc

.control
set num_threads=1
set high = "$&vddd"
set codes = ( 0 128 255 )

foreach code $codes
  if $code = 128
    foreach k 0 1 2 3 4 5 6 7
      alter vs$k dc = $high
    end
  end
  if $code = 255
    foreach k 8 9 10 11 12 13 14 15 16 17 18
      alter vs$k dc = $high
    end
  end

  * output stage levels at the code
  op
  let level = v(OUT)
  echo "out_v_code$code = $&level"
  let level = v(xoutput.drain_out) - v(OUT)
  echo "cascode_out_vsd_code$code = $&level"
  let level = v(VDDA) - v(xoutput.drain_out)
  echo "mirror_out_vsd_code$code = $&level"
  let level = v(xoutput.sink_low)
  echo "sink_out_vds_code$code = $&level"

  * gain from each supply to OUT in dB, the rejection being its negative;
  * points 0, 30 and 40 of the sweep are 1 kHz, 1 MHz and 10 MHz
  alter vdda acmag = 1
  alter vddd acmag = 0
  ac dec 10 1k 10meg
  let rejection = -vdb(OUT)
  let point = rejection[0]
  echo "vdda_rejection_1khz_db_code$code = $&point"
  let point = rejection[30]
  echo "vdda_rejection_1mhz_db_code$code = $&point"
  let point = rejection[40]
  echo "vdda_rejection_10mhz_db_code$code = $&point"

  alter vdda acmag = 0
  alter vddd acmag = 1
  ac dec 10 1k 10meg
  let rejection = -vdb(OUT)
  let point = rejection[0]
  echo "vddd_rejection_1khz_db_code$code = $&point"
  let point = rejection[30]
  echo "vddd_rejection_1mhz_db_code$code = $&point"
  let point = rejection[40]
  echo "vddd_rejection_10mhz_db_code$code = $&point"
end
.endc
.end
