Andsam output duty cycle, ring and outbuf into 200 fF at 0.8 and 1.0 GHz

.csparam supply = {vdd}

.subckt duty_bench_load in vdd vss
xn1 stage in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 stage in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 next stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 next stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends duty_bench_load

* supplies, outbuf on its own so that its power can be read
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* control voltage and band pins
vtune vtune 0 {vdd/2}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vn25 n25 0 {vdd}

* ring with outbuf, divider and the sspd input as loads
* 4 fF on div stands for the pfd and logic inputs
xring vtune band0 band1 band2 band3 out tap vdd 0 ring
xoutbuf out clk_out vbuf 0 outbuf
cload clk_out 0 200f
xdivider out n25 div vdd 0 divider
cdivload div 0 4f
xsspd tap vdd 0 duty_bench_load

.control
* every run starts from all nodes at zero (uic), which also starts the ring
* the operating point of the ring with the divider's floating nodes failed to converge in some mismatch samples
save v(out) v(clk_out) i(vbuf)
let vmid = supply/2
let targets = vector(2)
let targets[0] = 0.8e9
let targets[1] = 1.0e9
let duty = vector(2)
let side = 0
let target = 0
let band = 0
let low = 0
let high = 0
let f_low = 0
let f_high = 0
let vt = 0
let vt_last = 0
let f_last = 0
let slope = 0
let level = 0
let guess = 0
let tstep = 0
let tstop = 0
let f = 0
let t_first = 0
let t_half = 0
let t_half_next = 0
let half_run = 0
let t_last = 0
let t_rise = 0
let t_fall = 0
let t_end = 0
let high_time = 0
let cycles = 0
let step = 0
let k = 0
let supply_current = 0
let duty_pct = 0
let frequency_ghz = 0
let outbuf_mw = 0
let t_ring = 0
let t_ring_end = 0
let ring_high = 0
let ring_pct = 0

while side < 2
  let target = targets[side]
  let level = side*supply
  alter vn25 dc = $&level

  * band, by halving over 0 to 15 with vtune at vmid
  alter vtune dc = $&vmid
  let low = 0
  let high = 15
  let f_low = 0
  let f_high = 0
  let vt = vmid
  let band = 8
  while high - low > 1
    let band = floor((low + high)/2)
    let level = (band - 2*floor(band/2))*supply
    alter vband0 dc = $&level
    let level = (floor(band/2) - 2*floor(band/4))*supply
    alter vband1 dc = $&level
    let level = (floor(band/4) - 2*floor(band/8))*supply
    alter vband2 dc = $&level
    let level = floor(band/8)*supply
    alter vband3 dc = $&level
    let guess = 1/target
    let tstep = guess/50
    let tstop = 3e-9 + 16*guess
    tran $&tstep $&tstop 0 $&tstep uic

    * the count starts after 3 ns and the period is read at mid-run, because the ring's first cycles from
    * zero run up to 15 % short at ff, 125 C and 1.71 V
    meas tran t_first when v(out)=$&vmid rise=1 td=3n
    let half_run = tstop/2
    meas tran t_half when v(out)=$&vmid rise=1 td=$&half_run
    meas tran t_half_next when v(out)=$&vmid rise=2 td=$&half_run
    meas tran t_last when v(out)=$&vmid rise=last
    let cycles = nint((t_last - t_first)/(t_half_next - t_half))
    let f = cycles/(t_last - t_first)
    if f < target
      let low = band
      let f_low = f
    else
      let high = band
      let f_high = f
    end
  end

  * the nearer of the two bands at vmid, where one end was never run its side of the target is taken
  let band = high
  let f_last = f_high
  if f_high = 0
    let band = low
    let f_last = f_low
  end
  if f_low > 0
    if f_high > 0
      if target/f_low < f_high/target
        let band = low
        let f_last = f_low
      end
    end
  end
  let level = (band - 2*floor(band/2))*supply
  alter vband0 dc = $&level
  let level = (floor(band/2) - 2*floor(band/4))*supply
  alter vband1 dc = $&level
  let level = (floor(band/4) - 2*floor(band/8))*supply
  alter vband2 dc = $&level
  let level = floor(band/8)*supply
  alter vband3 dc = $&level

  * vtune by secant steps inside the control window, from a 0.1 V probe
  let vt_last = vmid
  let vt = vmid + 0.1
  if f_last > target
    let vt = vmid - 0.1
  end
  let step = 0
  while step < 5
    alter vtune dc = $&vt
    let tstep = 1/(50*target)
    let tstop = 3e-9 + 16/target
    tran $&tstep $&tstop 0 $&tstep uic
    meas tran t_first when v(out)=$&vmid rise=1 td=3n
    let half_run = tstop/2
    meas tran t_half when v(out)=$&vmid rise=1 td=$&half_run
    meas tran t_half_next when v(out)=$&vmid rise=2 td=$&half_run
    meas tran t_last when v(out)=$&vmid rise=last
    let cycles = nint((t_last - t_first)/(t_half_next - t_half))
    let f = cycles/(t_last - t_first)
    if abs(f/target - 1) < 0.003
      break
    end
    let slope = (f - f_last)/(vt - vt_last)
    let vt_last = vt
    let f_last = f
    let vt = vt + (target - f)/slope
    if vt > vmid + 0.3
      let vt = vmid + 0.3
    end
    if vt < vmid - 0.3
      let vt = vmid - 0.3
    end
    let step = step + 1
  end

  * duty of clk_out at vdd/2 over 16 cycles after 8 ns of settling
  let tstep = 1/(50*target)
  let tstop = 8e-9 + 18/target
  tran $&tstep $&tstop 0 $&tstep uic
  meas tran t_first when v(clk_out)=$&vmid rise=1 td=8n
  meas tran t_end when v(clk_out)=$&vmid rise=17 td=8n
  let high_time = 0
  let k = 1
  while k <= 16
    meas tran t_rise when v(clk_out)=$&vmid rise=$&k td=8n
    meas tran t_fall when v(clk_out)=$&vmid fall=$&k td=$&t_first
    let high_time = high_time + t_fall - t_rise
    let k = k + 1
  end
  meas tran supply_current avg i(vbuf) from=$&t_first to=$&t_end

  * the ring's own duty at vdd/2 over the same cycles, to tell it from the buffer's share
  meas tran t_ring when v(out)=$&vmid rise=1 td=8n
  meas tran t_ring_end when v(out)=$&vmid rise=17 td=8n
  let ring_high = 0
  let k = 1
  while k <= 16
    meas tran t_rise when v(out)=$&vmid rise=$&k td=8n
    meas tran t_fall when v(out)=$&vmid fall=$&k td=$&t_ring
    let ring_high = ring_high + t_fall - t_rise
    let k = k + 1
  end
  let ring_pct = 100*ring_high/(t_ring_end - t_ring)
  let duty[side] = 100*high_time/(t_end - t_first)
  let duty_pct = duty[side]
  let frequency_ghz = 16e-9/(t_end - t_first)
  let outbuf_mw = -supply*supply_current*1e3
  echo "duty: band $&band vtune $&vt"
  if side = 0
    echo "freq_08_ghz = $&frequency_ghz"
    echo "duty_08_pct = $&duty_pct"
    echo "ring_duty_08_pct = $&ring_pct"
    echo "outbuf_08_mw = $&outbuf_mw"
  else
    echo "freq_10_ghz = $&frequency_ghz"
    echo "duty_10_pct = $&duty_pct"
    echo "ring_duty_10_pct = $&ring_pct"
    echo "outbuf_10_mw = $&outbuf_mw"
  end
  let side = side + 1
end

let duty_min_pct = duty[0]
let duty_max_pct = duty[1]
if duty[1] < duty[0]
  let duty_min_pct = duty[1]
  let duty_max_pct = duty[0]
end
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
.endc

.end
