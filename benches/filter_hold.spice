filter hold: settling of vctrl, x and vtune on vmid once hold is asserted

* cold = 1: the reference current starts at 10 ns with hold already asserted and the filter discharged
* cold = 0: bias running, filter at vmid + offset, hold asserted at 50 ns
.param cold=1 offset=0
.param start={cold ? 0 : vdd/2+offset}

vsupply vdd 0 {vdd}

* bias with its reference and the pumps' bias inputs
ireference vdd iref pwl(0 {10u*(1-cold)} 10n {10u*(1-cold)} 10.1n 10u)
xbias iref ibias_ss ibias_hp vmid vdd 0 bias
xss_load ibias_ss ibias_ss 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle helper pump on vctrl and x, ring input on vtune
xhelper 0 0 0 0 vctrl x ibias_hp vdd 0 helper_cp
cring vtune 0 0.3p

* hold through kit inverters
vhold_source hold_source 0 pulse({vdd*cold} {vdd} 50n 100p 100p 10u 20u)
xhold_driver1 hold_mid hold_source vdd 0 filter_bench_inverter
xhold_driver2 hold hold_mid vdd 0 filter_bench_inverter

xdut vctrl x vtune vmid hold vdd 0 filter

.subckt filter_bench_inverter out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends filter_bench_inverter

.ic v(vctrl)={start} v(x)={start} v(vtune)={start}

.control
let cases = 3
let index = 0
while index < cases
  if index eq 0
    alterparam cold = 1
    let t0 = 10e-9
  end
  if index eq 1
    alterparam cold = 0
    alterparam offset = -0.3
    let t0 = 50e-9
  end
  if index eq 2
    alterparam cold = 0
    alterparam offset = 0.3
    let t0 = 50e-9
  end
  reset
  tran 1n 2u

  * settled: x and vtune within 1 mV of the final vmid
  meas tran vmid_final find v(vmid) at=1.95u
  let outside = (abs(v(x)-vmid_final) gt 1e-3) + (abs(v(vtune)-vmid_final) gt 1e-3)
  let hold_settle = 1e9*(vecmax(time*(outside gt 0)) - t0)
  echo "case $&index vmid $&vmid_final"
  echo "hold_settle_ns = $&hold_settle"
  let index = index + 1
end
.endc

.end
