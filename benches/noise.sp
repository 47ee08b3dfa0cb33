noise: output noise at static codes 0, 128 and 255, integrated from 1 kHz to 10 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddd={vddd}

* supplies; the ideal sink iref of the reference source carries the noise analysis's
* input, and the source passes it to the pin one to one, so the input-referred figure is
* a reference current that includes the source's own noise
.include $ROOT/benches/supplies.inc

* blocks as in the buffer bench, with the follower's level shift in place
vpd PD 0 0
xbias VDDA VDDD 0 IREF PD VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS PDB_A VBNO VBNOC G3 ramp_bias
xcore VDDA 0 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 DW16 DW17 DW18 VBP VBPC VBPF VBN VBNF VBNC VBNK VBNS SUM IOUT G3 G3 ramp_core
xoutput VDDA 0 IOUT OUT VBPF VBNO VBNOC PDB_A BOOST BOOST PEDESTAL PEDESTAL ramp_output
cload OUT 0 1p

* switch gates from kit cells, alter vsK to steer cell K into the summing node
.include $ROOT/benches/switch_gates.inc

* the load resistor alone at its full-scale current, and a plain resistor of its
* value, to show that the kit's rppd is noisy in .noise
itest 0 rppd_test dc 200u ac 1
xrppd_test rppd_test 0 0 rppd w=2u l=19.08u
iplain 0 plain_test dc 0 ac 1
rplain plain_test 0 2.5k

.control
set num_threads=1
set high = "$&vddd"
alter @iref[acmag] = 1

* codes 0, 128 and 255 in turn, each integrated in the analysis's own plot
noise v(OUT) iref dec 20 1k 10meg
let total = onoise_total*1e6
set code0 = "$&total"

foreach k 0 1 2 3 4 5 6 7
  alter vs$k dc = $high
end
noise v(OUT) iref dec 20 1k 10meg
let total = onoise_total*1e6
set code128 = "$&total"

foreach k 8 9 10 11 12 13 14 15 16 17 18
  alter vs$k dc = $high
end
noise v(OUT) iref dec 20 1k 10meg
let total = onoise_total*1e6
set code255 = "$&total"
* densities at 100 kHz and 1 MHz, points 40 and 60 of the sweep
setplot previous
let density = onoise_spectrum[40]*1e9
set density_100k = "$&density"
let density = onoise_spectrum[60]*1e9
set density_1meg = "$&density"

* rppd against the plain resistor at 10 MHz, same value and temperature
op
let resistance = v(rppd_test)/200e-6
alter rplain = $&resistance
noise v(rppd_test) itest lin 1 10meg 10meg
let density = onoise_spectrum
set rppd_density = "$&density"
noise v(plain_test) iplain lin 1 10meg 10meg
let density = onoise_spectrum
set plain_density = "$&density"

compose codes values $code0 $code128 $code255
let worst = vecmax(codes)
let ratio = $rppd_density/$plain_density
echo "out_uv_rms_code0 = $code0"
echo "out_uv_rms_code128 = $code128"
echo "out_uv_rms_code255 = $code255"
echo "out_uv_rms = $&worst"
echo "out_nv_rthz_100khz_code255 = $density_100k"
echo "out_nv_rthz_1mhz_code255 = $density_1meg"
echo "rppd_noise_ratio = $&ratio"
.endc
.end
