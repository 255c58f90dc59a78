Andsam ring oscillator, every band over the control window

.csparam supply = {vdd}

* supplies, the loads on their own so that power is the ring's
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* control voltage, with a 20 mV step at 40 ns that only the capacitance run reaches
vtune tune 0 {vdd/2}
vstep vtune tune pwl(0 0 40n 0 40.1n 20m)

* band pins
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

xring vtune band0 band1 band2 band3 out tap vdd 0 ring

* outbuf and divider inputs on out, sspd isolation inverter on tap
xoutbuf out clk_out vload 0 outbuf
cload clk_out 0 200f
xdivider out vload div vload 0 divider
cdiv div 0 12f

* sspd idle, with ref low so that its sampler tracks and only the isolation inverter loads tap
vmid vmid 0 {vdd/2}
iss vload ibias 10u
xsspd 0 tap vmid vmid vmid 0 0 0 0 0 ibias vload 0 sspd

* start from a stage held low, because the balanced operating point can sit still
.ic v(xring.mid)=0

.control
save v(out) v(tap) i(vdd) i(vstep)
let vmid = supply/2
let frequency = vector(80)
let period = vector(80)
let target = 1e9
let low = 0.1*supply
let high = 0.9*supply
let band = 0
let point = 0
let index = 0
let best = 0
let level = 0
let vt = 0
let guess = 0
let tstep = 0
let tstop = 0
let cycles = 0
let f = 0
let slope = 0
let q_drawn = 0
let power_mw = 0
let out_duty_pct = 0
let out_rise_ps = 0
let out_fall_ps = 0
let tap_rise_ps = 0
let tap_fall_ps = 0
let vtune_cap_ff = 0

* sweep
while band < 16
  let level = (band - 2*floor(band/2))*supply
  alter vband0 dc = $&level
  let level = (floor(band/2) - 2*floor(band/4))*supply
  alter vband1 dc = $&level
  let level = (floor(band/4) - 2*floor(band/8))*supply
  alter vband2 dc = $&level
  let level = floor(band/8)*supply
  alter vband3 dc = $&level
  let point = 0
  while point < 5
    let vt = vmid - 0.3 + 0.15*point
    alter vtune dc = $&vt
    let index = band*5 + point
    * time step from the slower neighbour, or from a guess at the first point
    let guess = 1.5e-9
    if band > 0
      let guess = period[index - 5]
    else
      if point > 0
        let guess = period[index - 1]
      end
    end
    let tstep = guess/50
    let tstop = 3e-9 + 24*guess
    tran $&tstep $&tstop
    meas tran t_first when v(out)=$&vmid rise=3
    meas tran t_second when v(out)=$&vmid rise=4
    meas tran t_last when v(out)=$&vmid rise=last
    let cycles = nint((t_last - t_first)/(t_second - t_first))
    let f = cycles/(t_last - t_first)
    let frequency[index] = f
    let period[index] = 1/f
    echo "ring: band $&band vtune $&vt freq $&f"
    let point = point + 1
  end
  let band = band + 1
end

* band nearest 1.0 GHz at vmid, and vtune for 1.0 GHz in it
let best = 2
let index = 7
while index < 80
  if abs(frequency[index] - target) < abs(frequency[best] - target)
    let best = index
  end
  let index = index + 5
end
let band = floor(best/5)
let vt = vmid - 0.3
let point = 0
while point < 4
  let index = band*5 + point
  let f = frequency[index]
  let slope = (frequency[index + 1] - f)/0.15
  if f <= target
    let vt = vmid - 0.3 + 0.15*point + (target - f)/slope
  end
  let point = point + 1
end
if vt > vmid + 0.3
  let vt = vmid + 0.3
end

* power, duty and edges at 1.0 GHz
let level = (band - 2*floor(band/2))*supply
alter vband0 dc = $&level
let level = (floor(band/2) - 2*floor(band/4))*supply
alter vband1 dc = $&level
let level = (floor(band/4) - 2*floor(band/8))*supply
alter vband2 dc = $&level
let level = floor(band/8)*supply
alter vband3 dc = $&level
alter vtune dc = $&vt
let tstep = 0.01/target
tran $&tstep 30n
meas tran t_first when v(out)=$&vmid rise=10
meas tran t_second when v(out)=$&vmid rise=11
meas tran t_last when v(out)=$&vmid rise=last
meas tran t_fall when v(out)=$&vmid fall=1 td=$&t_first
meas tran t_tap_rise when v(tap)=$&vmid rise=1 td=$&t_first
meas tran t_tap_fall when v(tap)=$&vmid fall=1 td=$&t_first
let cycles = nint((t_last - t_first)/(t_second - t_first))
let f = cycles/(t_last - t_first)
meas tran supply_current avg i(vdd) from=$&t_first to=$&t_last
meas tran out_rise trig v(out) val=$&low rise=1 td=$&t_fall targ v(out) val=$&high rise=1 td=$&t_fall
meas tran out_fall trig v(out) val=$&high fall=1 td=$&t_first targ v(out) val=$&low fall=1 td=$&t_first
meas tran tap_rise trig v(tap) val=$&low rise=1 td=$&t_tap_fall targ v(tap) val=$&high rise=1 td=$&t_tap_fall
meas tran tap_fall trig v(tap) val=$&high fall=1 td=$&t_tap_rise targ v(tap) val=$&low fall=1 td=$&t_tap_rise
let power_mw = -supply*supply_current*1e3
let out_duty_pct = 100*(t_fall - t_first)*f
let out_rise_ps = out_rise*1e12
let out_fall_ps = out_fall*1e12
let tap_rise_ps = tap_rise*1e12
let tap_fall_ps = tap_fall*1e12
echo "band_1g = $&band"
echo "vtune_1g = $&vt"
echo "freq_1g = $&f"
echo "power_mw = $&power_mw"
echo "out_duty_pct = $&out_duty_pct"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"

* vtune capacitance from the charge of the step, over whole cycles either side of it
let vt = vmid - 0.01
alter vtune dc = $&vt
let tstep = period[best]/50
tran $&tstep 51n
meas tran t_base when v(out)=$&vmid rise=1 td=29n
meas tran t_before when v(out)=$&vmid rise=1 td=38.5n
meas tran t_after when v(out)=$&vmid rise=1 td=48n
meas tran q_base integ i(vstep) from=$&t_base to=$&t_before
meas tran q_step integ i(vstep) from=$&t_before to=$&t_after
let q_drawn = -(q_step - q_base*(t_after - t_before)/(t_before - t_base))
let vtune_cap_ff = q_drawn/0.02*1e15
echo "vtune_cap_ff = $&vtune_cap_ff"
.endc

.end
