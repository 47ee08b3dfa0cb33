interface: clock tree, pin capacitance, hold and setup of the latch drivers
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vddd={vddd}

* data edge start and its levels, moved by the searches below
.param tdata=20n dfrom=0 dto=1

vddd VDDD 0 {vddd}

* clock as in the whole-circuit benches, rising at 1 ns and falling at 3.1 ns
vclock clock_source 0 pulse(0 {vddd} 1n 100p 100p 2n 10n)
xclock CLK clock_source VDDD 0 sg13g2_buf_2

* clock tree of felspar_ramp
xclock_root clock CLK VDDD 0 sg13g2_buf_2
xclock_a clock_a clock VDDD 0 sg13g2_buf_2
xclock_b clock_b clock VDDD 0 sg13g2_buf_2

* driver under test on clock_a, its data from a port buffer of the logic and its line buffer
vdata data_source 0 pwl(0 {dfrom*vddd} {tdata} {dfrom*vddd} {tdata+100p} {dto*vddd})
xport seg_port data_source VDDD 0 sg13g2_buf_1
xline SEG0 seg_port VDDD 0 sg13g2_buf_2
vsense clock_a clock_pin 0
xdriver0 VDDD 0 clock_pin SEG0 SW0 DW0 ramp_driver

* a unary cell's switch pair as its load
vnode node_c 0 0.9
vsum sum 0 0.35
xsum sum SW0 node_c node_c sg13_lv_pmos w=4u l=0.13u
xdump sum DW0 node_c node_c sg13_lv_pmos w=4u l=0.13u

* the other eighteen drivers load the tree
xdriver1 VDDD 0 clock_a 0 SW1 DW1 ramp_driver
xdriver2 VDDD 0 clock_a 0 SW2 DW2 ramp_driver
xdriver3 VDDD 0 clock_a 0 SW3 DW3 ramp_driver
xdriver4 VDDD 0 clock_a 0 SW4 DW4 ramp_driver
xdriver5 VDDD 0 clock_a 0 SW5 DW5 ramp_driver
xdriver6 VDDD 0 clock_a 0 SW6 DW6 ramp_driver
xdriver7 VDDD 0 clock_a 0 SW7 DW7 ramp_driver
xdriver8 VDDD 0 clock_a 0 SW8 DW8 ramp_driver
xdriver9 VDDD 0 clock_a 0 SW9 DW9 ramp_driver
xdriver10 VDDD 0 clock_b 0 SW10 DW10 ramp_driver
xdriver11 VDDD 0 clock_b 0 SW11 DW11 ramp_driver
xdriver12 VDDD 0 clock_b 0 SW12 DW12 ramp_driver
xdriver13 VDDD 0 clock_b 0 SW13 DW13 ramp_driver
xdriver14 VDDD 0 clock_b 0 SW14 DW14 ramp_driver
xdriver15 VDDD 0 clock_b 0 SW15 DW15 ramp_driver
xdriver16 VDDD 0 clock_b 0 SW16 DW16 ramp_driver
xdriver17 VDDD 0 clock_b 0 SW17 DW17 ramp_driver
xdriver18 VDDD 0 clock_b 0 SW18 DW18 ramp_driver

.control
set num_threads=1
option method=gear reltol=1e-4
save v(CLK) v(clock_b) v(clock_pin) v(seg_port) v(SEG0) v(SW0) v(DW0) vsense#branch

* every tran opens a new plot, so the searches keep their state in variables;
* the trials step at up to 20 ps and the runs that give figures at 5 ps
let supply = vddd
let half = vddd/2
let band = vddd/10

* data held, both levels
set charge = 0
foreach level 0 1
  alterparam dfrom = $level
  alterparam dto = $level
  alterparam tdata = 20n
  reset
  tran 1p 5n 0 5p
  meas tran port_rise when v(CLK)=$&half rise=1
  meas tran pin_rise when v(clock_pin)=$&half rise=1
  meas tran b_rise when v(clock_b)=$&half rise=1
  meas tran charge_rise integ vsense#branch from=0.9n to=2.5n
  meas tran charge_fall integ vsense#branch from=2.9n to=4.5n
  foreach edge_charge $&charge_rise $&charge_fall
    let candidate = abs($edge_charge)
    if candidate gt $charge
      set charge = "$&candidate"
    end
  end
end
let clock_pin_ff = $charge/supply*1e15
let insertion_a_ps = (pin_rise - port_rise)*1e12
let insertion_b_ps = (b_rise - port_rise)*1e12
echo "clock_pin_ff = $&clock_pin_ff"
echo "insertion_a_ps = $&insertion_a_ps"
echo "insertion_b_ps = $&insertion_b_ps"

* hold: the earliest data edge after the rising clock that leaves both outputs still
set hold = -1
set line_min = 1
set seg_min = -1
foreach level 0 1
  let other = 1 - $level
  alterparam dfrom = $level
  alterparam dto = $&other

  * bracket, then 8 halvings of 1.2 ns to under 5 ps
  set early = 0.6e-9
  set late = 1.8e-9
  set bracket = 1
  foreach trial 0 1 2 3 4 5 6 7 8 9
    if $trial eq 0
      set edge = $early
    end
    if $trial eq 1
      set edge = $late
    end
    if $trial gt 1
      let middle = ($early + $late)/2
      set edge = "$&middle"
    end
    alterparam tdata = $edge
    reset
    tran 1p 2.6n 0 20p
    meas tran sw_max max v(SW0) from=0.5n to=2.6n
    meas tran sw_min min v(SW0) from=0.5n to=2.6n
    meas tran dw_max max v(DW0) from=0.5n to=2.6n
    meas tran dw_min min v(DW0) from=0.5n to=2.6n
    let moved = ((sw_max - sw_min) gt band) or ((dw_max - dw_min) gt band)
    if $trial eq 0
      if moved eq 0
        set bracket = 0
      end
    end
    if $trial eq 1
      if moved
        set bracket = 0
      end
    end
    if $trial gt 1
      if moved
        set early = $edge
      else
        set late = $edge
      end
    end
  end

  if $bracket eq 0
    echo "interface: hold search not bracketed for data from $level"
  else
    alterparam tdata = $late
    reset
    tran 1p 2.6n 0 5p
    meas tran port_rise when v(CLK)=$&half rise=1
    meas tran pin_rise when v(clock_pin)=$&half rise=1
    meas tran seg_edge when v(seg_port)=$&half cross=1
    meas tran data_edge when v(SEG0)=$&half cross=1
    let gap = data_edge - pin_rise
    if gap gt $hold
      set hold = "$&gap"
    end
    let gap = data_edge - seg_edge
    if gap lt $line_min
      set line_min = "$&gap"
    end
    let gap = seg_edge - port_rise
    if gap gt $seg_min
      set seg_min = "$&gap"
    end
  end
end
let hold_ps = $hold*1e12
let line_min_ps = $line_min*1e12
let seg_min_ps = $seg_min*1e12
echo "hold_ps = $&hold_ps"
echo "line_min_ps = $&line_min_ps"
echo "seg_min_ps = $&seg_min_ps"

* setup: the latest data edge before the falling clock that moves the outputs'
* delay from that edge by no more than a tenth
set setup = -1
set line_max = 0
set seg_max = -1
foreach level 0 1
  let other = 1 - $level
  alterparam dfrom = $level
  alterparam dto = $&other

  * delay with the data long settled
  alterparam tdata = 2e-9
  reset
  tran 1p 5n 0 20p
  meas tran pin_fall when v(clock_pin)=$&half fall=1
  meas tran sw_edge when v(SW0)=$&half cross=last
  meas tran dw_edge when v(DW0)=$&half cross=last
  let reference = sw_edge - pin_fall
  if dw_edge gt sw_edge
    let reference = dw_edge - pin_fall
  end
  let allowed = 1.1*reference
  set allowed = "$&allowed"

  * bracket, then 9 halvings of 1.6 ns to under 5 ps
  set early = 2e-9
  set late = 3.6e-9
  set bracket = 1
  foreach trial 0 1 2 3 4 5 6 7 8 9
    if $trial eq 0
      set edge = $late
    else
      let middle = ($early + $late)/2
      set edge = "$&middle"
    end
    alterparam tdata = $edge
    reset
    tran 1p 5n 0 20p
    meas tran pin_fall when v(clock_pin)=$&half fall=1
    meas tran sw_edge when v(SW0)=$&half cross=last
    meas tran dw_edge when v(DW0)=$&half cross=last
    let delay = sw_edge - pin_fall
    if dw_edge gt sw_edge
      let delay = dw_edge - pin_fall
    end
    let slow = delay gt $allowed
    if $trial eq 0
      if slow eq 0
        set bracket = 0
      end
    else
      if slow
        set late = $edge
      else
        set early = $edge
      end
    end
  end

  if $bracket eq 0
    echo "interface: setup search not bracketed for data from $level"
  else
    alterparam tdata = $early
    reset
    tran 1p 5n 0 5p
    meas tran port_fall when v(CLK)=$&half fall=1
    meas tran pin_fall when v(clock_pin)=$&half fall=1
    meas tran seg_edge when v(seg_port)=$&half cross=1
    meas tran data_edge when v(SEG0)=$&half cross=1
    let gap = pin_fall - data_edge
    if gap gt $setup
      set setup = "$&gap"
    end
    let gap = data_edge - seg_edge
    if gap gt $line_max
      set line_max = "$&gap"
    end
    let gap = port_fall - seg_edge
    if gap gt $seg_max
      set seg_max = "$&gap"
    end
  end
end
let setup_ps = $setup*1e12
let line_max_ps = $line_max*1e12
let seg_max_ps = $seg_max*1e12
echo "setup_ps = $&setup_ps"
echo "line_max_ps = $&line_max_ps"
echo "seg_max_ps = $&seg_max_ps"
.endc
.end
