vmid step: settling of the bias block's vmid after a 10 uA load step, on at 100 ns and off at 600 ns

* hold = 0 is normal operation (hold switches open); hold = 1 hangs c1 and c2 on vmid
.param hold_level=0

vsupply vdd 0 {vdd}

* bias with its reference and the pumps' bias inputs
ireference vdd iref 10u
xbias iref ibias_ss ibias_hp vmid vdd 0 bias
xss_load ibias_ss ibias_ss 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter on vmid, its outputs kept near vmid while hold is open
vhold hold 0 {hold_level*vdd}
xfilter vctrl x vtune vmid hold vdd 0 filter
xhelper 0 0 0 0 vctrl x ibias_hp vdd 0 helper_cp
vcentre centre 0 {vdd/2}
rcentre centre x 1meg
cring vtune 0 0.3p

* load step
iload vmid 0 pwl(0 0 100n 0 100.1n 10u 600n 10u 600.1n 0)

.control
foreach level 0 1
  alterparam hold_level = $level
  reset
  tran 0.2n 1.1u

  * settled: within 1 mV of the value reached before the next edge
  meas tran vmid_idle find v(vmid) at=99n
  meas tran vmid_loaded find v(vmid) at=590n
  meas tran vmid_released find v(vmid) at=1090n
  let step_mv = 1e3*(vmid_idle - vmid_loaded)
  let on_window = (time gt 100n)*(time lt 600n)
  let off_window = time gt 600n
  let on_settle = 1e9*(vecmax(time*on_window*(abs(v(vmid)-vmid_loaded) gt 1e-3)) - 100n)
  let off_settle = 1e9*(vecmax(time*off_window*(abs(v(vmid)-vmid_released) gt 1e-3)) - 600n)
  echo "vmid_step_mv = $&step_mv"
  if $level eq 0
    echo "vmid_settle_ns = $&on_settle"
    echo "vmid_settle_ns = $&off_settle"
  else
    echo "vmid_settle_hold_ns = $&on_settle"
    echo "vmid_settle_hold_ns = $&off_settle"
  end
end
.endc

.end
