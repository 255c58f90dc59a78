Andsam divider, highest correct input frequency against the ring's highest

.csparam supply = {vdd}

.subckt divider_bench_load in vdd vss
xn1 stage in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 stage in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 next stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 next stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends divider_bench_load

* supplies
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vload vload 0 {vdd}

* ring stand-in for the sweep, a sine into a kit inverter, with the ring's 15 fF on out and the outbuf input as load
* a sine has no corners, because PULSE corners that fell within a femtosecond of each other stopped runs with a time step too small
vsine sine 0 sin({vdd/2} {vdd/2} 1g)
xdrvn in sine 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp in sine vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cin in 0 15f
xinload in vload 0 divider_bench_load

* divider under test, its output into the pfd clock pin and the logic
vn25 n25 0 {vdd}
xdut in n25 div vdd 0 divider
xpfd div vload 0 0 vload vload pfd_q sky130_fd_sc_hd__dfxtp_1
xlogic div 0 0 vload vload logic_clock sky130_fd_sc_hd__clkbuf_1

* ring at the top of its fastest band, with outbuf, divider and the sspd input as loads
* 4 fF on the second divider's output stands for the pfd and logic inputs
vtune vtune 0 {vdd/2 + 0.3}
xring vtune vring vring vring vring ring_out ring_tap vring 0 ring
xoutbuf ring_out clk_out vring 0 outbuf
cload clk_out 0 200f
xrdiv ring_out vring ring_div vring 0 divider
cdivload ring_div 0 4f
xsspd ring_tap vring 0 divider_bench_load

.control
* every run starts from all nodes at zero (uic), which starts the ring and puts the divider in one of its power-up states
save v(div) v(ring_out) v(ring_div) i(vdd)
let vmid = supply/2
let stimulus = vector(3)
let stimulus[0] = vmid
let stimulus[1] = vmid
let f_ring = 0
let f_ring_ghz = 0
let t_first = 0
let t_second = 0
let t_last = 0
let cycles = 0
let modulus = 20
let f = 0
let f_pass = 0
let f_fail = 0
let f_max = vector(2)
let step = 0
let tstep = 0
let tstop = 0
let samples = 0
let edges = 0
let correct = 0
let k = 0
let t_edge = 0
let t_previous = 0
let error = 0
let level = 0
let side = 0
let ratio = 0
let t_divided = 0
let t_divided_end = 0
let ring_count = 0
let t_start = 0
let t_stop = 0
let divider_current = 0
let divider_mw = 0

* ring frequency, the count of the divider that the ring drives, and the power of the divider under test,
* which the sine runs at 1.0 GHz meanwhile
tran 10p 80n 0 10p uic
meas tran t_first when v(ring_out)=$&vmid rise=5
meas tran t_second when v(ring_out)=$&vmid rise=6
meas tran t_last when v(ring_out)=$&vmid rise=last
let cycles = nint((t_last - t_first)/(t_second - t_first))
let f_ring = cycles/(t_last - t_first)
let f_ring_ghz = f_ring*1e-9
meas tran t_divided when v(ring_div)=$&vmid rise=1 td=5n
meas tran t_divided_end when v(ring_div)=$&vmid rise=3 td=5n
let ring_count = (t_divided_end - t_divided)*f_ring/2

* divider power over one output period, after the first, which follows the power-up state
meas tran t_start when v(div)=$&vmid rise=2
meas tran t_stop when v(div)=$&vmid rise=3
meas tran divider_current avg i(vdd) from=$&t_start to=$&t_stop
let divider_mw = -supply*divider_current*1e3

* the ring and its loads stand still during the sweep
alter vring dc = 0
alter vtune dc = 0

* sweep, N = 20 from 1.6 times the ring in steps of 15 %, N = 25 from its result in steps just under 1 %
* the step repeats while the count holds, or the other way while it fails, and the bracket is then halved to 1 %
* a failing divider miscounts every period (25 or 30 for 20), so two periods after the first are checked
* 35 steps an input cycle put the limit within 0.2 % of a run at 100
let ratio = 1.15
let f = 1.6*f_ring
let side = 0
while side < 2
  let modulus = 20 + 5*side
  let level = side*supply
  alter vn25 dc = $&level
  let f_pass = 0
  let f_fail = 0
  let step = 0
  while step < 24
    let stimulus[2] = f
    alter @vsine[sin] = stimulus
    let tstep = 1/(35*f)
    let tstop = 5*modulus/f
    tran $&tstep $&tstop 0 $&tstep uic

    * count div edges, then check two whole periods
    linearize v(div)
    let samples = length(v(div))
    let edges = (samples - 1)*mean((v(div)[1, samples - 1] gt vmid)*(v(div)[0, samples - 2] le vmid))
    let correct = 0
    if edges >= 4
      let correct = 1
      let k = 2
      while k <= 4
        meas tran t_edge when v(div)=$&vmid rise=$&k
        if k > 2
          let error = abs((t_edge - t_previous)*f - modulus)
          if error > 0.5
            let correct = 0
          end
        end
        let t_previous = t_edge
        let k = k + 1
      end
    end
    echo "divider: N $&modulus input $&f edges $&edges correct $&correct"

    if correct
      let f_pass = f
    else
      let f_fail = f
    end
    if f_fail = 0
      let f = ratio*f
    else
      if f_pass = 0
        let f = f/ratio
      else
        if f_fail - f_pass < 0.01*f_pass
          break
        end
        let f = (f_pass + f_fail)/2
      end
    end
    let step = step + 1
  end
  let f_max[side] = f_pass
  let f = f_pass
  if f_pass = 0
    let f = 1.6*f_ring
  end
  let ratio = 1.0099
  let side = side + 1
end

let f_div_max = f_max[0]
if f_max[1] < f_div_max
  let f_div_max = f_max[1]
end
let f_div_max_ghz = f_div_max*1e-9
let f_div_max_n20_ghz = f_max[0]*1e-9
let f_div_max_n25_ghz = f_max[1]*1e-9
let margin_pct = 100*(f_div_max/f_ring - 1)
echo "f_ring_max_ghz = $&f_ring_ghz"
echo "ring_divided_by = $&ring_count"
echo "f_div_max_n20_ghz = $&f_div_max_n20_ghz"
echo "f_div_max_n25_ghz = $&f_div_max_n25_ghz"
echo "f_div_max_ghz = $&f_div_max_ghz"
echo "divider_1g_mw = $&divider_mw"
echo "margin_pct = $&margin_pct"
.endc

.end
