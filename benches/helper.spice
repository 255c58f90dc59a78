helper pump pair: net charge into c1 across the control window, and charge against pulse width

* off steps vctrl from vmid; at +-0.6 V x stays at the window end, so vctrl carries the helper's 0.3 V step on top of it
* width is the pulse's width at half supply at the source, whose edges take 50 ps
.param off=0 width=20n dn_start=60n near=0
.param level={vdd/2+off}
.param xlevel={vdd/2+min(max(off,-0.3),0.3)}
* the deck has five parts: 1 the sweep across the window, 2 short pulses, 3 long pulses, 4 and 5 short and long
* pulses with the near input on; section 0, the helper bench's own run, takes parts 1 and 2, which its figures
* need, and the model runs parts 2 to 5 side by side, one a run (model/measure.py)
.csparam section = 0

* supplies, kept apart to read each block's power
vsupply_helper vdd_helper 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply_driver vdd_driver 0 {vdd}

* bias block with its 10 uA reference, sspd's input as the other load
ireference vdd_bias iref 10u
xbias iref ibias_ss ibias_hp vmid vdd_bias 0 bias
xss_load ibias_ss ibias_ss 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump outputs held at the test level
vvctrl vctrl 0 {level}
vx x 0 {xlevel}

* up and down pulses through kit inverters
vup_source up_source 0 pulse(0 {vdd} 10n 50p 50p {width-5e-11} 200n)
vdn_source dn_source 0 pulse(0 {vdd} {dn_start} 50p 50p {width-5e-11} 200n)
xup_driver1 up_mid up_source vdd_driver 0 helper_bench_inverter
xup_driver2 up up_mid vdd_driver 0 helper_bench_inverter
xdn_driver1 dn_mid dn_source vdd_driver 0 helper_bench_inverter
xdn_driver2 dn dn_mid vdd_driver 0 helper_bench_inverter

* near pulses, on with the main ones while near is 1
vupn_source upn_source 0 pulse(0 {vdd*near} 10n 50p 50p {width-5e-11} 200n)
vdnn_source dnn_source 0 pulse(0 {vdd*near} {dn_start} 50p 50p {width-5e-11} 200n)
xupn_driver1 upn_mid upn_source vdd_driver 0 helper_bench_inverter
xupn_driver2 up_near upn_mid vdd_driver 0 helper_bench_inverter
xdnn_driver1 dnn_mid dnn_source vdd_driver 0 helper_bench_inverter
xdnn_driver2 dn_near dnn_mid vdd_driver 0 helper_bench_inverter

xdut up dn up_near dn_near vctrl x ibias_hp vdd_helper 0 helper_cp

.subckt helper_bench_inverter out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends helper_bench_inverter

.control
if section = 0 | section = 1
* idle power, mid-window
op
let helper_power = -i(vsupply_helper)*1e6*v(vdd_helper)
let bias_power = -i(vsupply_bias)*1e6*v(vdd_bias)
echo "helper_idle_uw = $&helper_power"
echo "bias_power_uw = $&bias_power"

* 20 ns pulses across the window
foreach point -0.6 -0.3 0 0.3 0.6
  alterparam off = $point
  reset

  * leakage inside the window only
  if abs($point) lt 0.4
    op
    let leak = i(vvctrl)*1e9
    echo "leak_na = $&leak"
  end

  tran 10p 100n

  meas tran vctrl_level find v(vctrl) at=1n
  meas tran q1_up integ i(vvctrl) from=9n to=45n
  meas tran q2_up integ i(vx) from=9n to=45n
  meas tran q1_dn integ i(vvctrl) from=59n to=95n
  meas tran q2_dn integ i(vx) from=59n to=95n

  * each charge counted positive in its correct direction
  let q1u = q1_up
  let q2u = -q2_up
  let netu = q1u - q2u
  let q1d = -q1_dn
  let q2d = q2_dn
  let netd = q1d - q2d

  echo "helper: dir up vctrl $&vctrl_level net $&netu q1 $&q1u q2 $&q2u"
  echo "helper: dir dn vctrl $&vctrl_level net $&netd q1 $&q1d q2 $&q2d"

  * supply power while a pulse is on, mid-window
  if abs($point) lt 0.1
    meas tran power_up avg i(vsupply_helper) from=12n to=28n
    meas tran power_dn avg i(vsupply_helper) from=62n to=78n
    let active_up = -power_up*1e6*v(vdd_helper)[0]
    let active_dn = -power_dn*1e6*v(vdd_helper)[0]
    echo "helper_active_up_uw = $&active_up"
    echo "helper_active_dn_uw = $&active_dn"
  end
end
end

* charge against pulse width at mid-window, one line for each direction and width:
*   helper_width: dir DIR width W input WIN q1 Q1 q2 Q2
* W is the nominal width and WIN the width measured at the helper's own input, both in s
* q1 is the charge into vctrl and q2 the charge that hp2 moves through x, in C, each positive in its correct direction
alterparam off = 0

* short pulses need a 2 ps step, or the charge of a 150 ps pulse is 1 to 5 % off
if section = 0 | section = 2
alterparam dn_start = 30n
foreach pulse 60p 100p 150p 300p
  alterparam width = $pulse
  reset
  tran 2p 50n 0 2p
  let nominal = $pulse
  let half = v(vdd_helper)[0]/2

  * the input width as time above half supply, which reads 0 for a pulse that never gets there
  let up_high = v(up) gt half
  let dn_high = v(dn) gt half
  meas tran input_up integ up_high from=9n to=29n
  meas tran input_dn integ dn_high from=29n to=50n
  meas tran q1_up integ i(vvctrl) from=9n to=29n
  meas tran q2_up integ i(vx) from=9n to=29n
  meas tran q1_dn integ i(vvctrl) from=29n to=50n
  meas tran q2_dn integ i(vx) from=29n to=50n
  let q1u = q1_up
  let q2u = -q2_up
  let q1d = -q1_dn
  let q2d = q2_dn
  echo "helper_width: dir up width $&nominal input $&input_up q1 $&q1u q2 $&q2u"
  echo "helper_width: dir dn width $&nominal input $&input_dn q1 $&q1d q2 $&q2d"
end
end

if section = 3
alterparam dn_start = 60n
foreach pulse 1n 3n 10n 20n
  alterparam width = $pulse
  reset
  tran 5p 100n 0 5p
  let nominal = $pulse
  let half = v(vdd_helper)[0]/2

  * the input width as time above half supply, which reads 0 for a pulse that never gets there
  let up_high = v(up) gt half
  let dn_high = v(dn) gt half
  meas tran input_up integ up_high from=9n to=59n
  meas tran input_dn integ dn_high from=59n to=100n
  meas tran q1_up integ i(vvctrl) from=9n to=59n
  meas tran q2_up integ i(vx) from=9n to=59n
  meas tran q1_dn integ i(vvctrl) from=59n to=100n
  meas tran q2_dn integ i(vx) from=59n to=100n
  let q1u = q1_up
  let q2u = -q2_up
  let q1d = -q1_dn
  let q2d = q2_dn
  echo "helper_width: dir up width $&nominal input $&input_up q1 $&q1u q2 $&q2u"
  echo "helper_width: dir dn width $&nominal input $&input_dn q1 $&q1d q2 $&q2d"
end
end

* the same inside the outer zone, near on with the pulse:
*   helper_near: dir DIR width W input WIN q1 Q1 q2 Q2
* (part 4 takes the pulses below 0.5 ns and part 5 the others)
alterparam near = 1
foreach pulse 60p 150p 300p 1n 3n
  let nominal = $pulse
  let wanted = 0
  if section = 4
    if nominal < 0.5e-9
      let wanted = 1
    end
  end
  if section = 5
    if nominal > 0.5e-9
      let wanted = 1
    end
  end
  if wanted = 0
    continue
  end
  alterparam width = $pulse
  alterparam dn_start = 30n
  reset
  tran 2p 50n 0 2p
  let nominal = $pulse
  let half = v(vdd_helper)[0]/2
  let up_high = v(up) gt half
  let dn_high = v(dn) gt half
  meas tran input_up integ up_high from=9n to=29n
  meas tran input_dn integ dn_high from=29n to=50n
  meas tran q1_up integ i(vvctrl) from=9n to=29n
  meas tran q2_up integ i(vx) from=9n to=29n
  meas tran q1_dn integ i(vvctrl) from=29n to=50n
  meas tran q2_dn integ i(vx) from=29n to=50n
  let q1u = q1_up
  let q2u = -q2_up
  let q1d = -q1_dn
  let q2d = q2_dn
  echo "helper_near: dir up width $&nominal input $&input_up q1 $&q1u q2 $&q2u"
  echo "helper_near: dir dn width $&nominal input $&input_dn q1 $&q1d q2 $&q2d"
end
.endc

.end
