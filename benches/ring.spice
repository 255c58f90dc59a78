Andsam ring oscillator, every band over the control window

.csparam supply = {vdd}

* isolation inverter and rc of the sampling detector, all that loads tap while ref is low
.subckt ring_bench_load tap vdd vss
xisn iso tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisp iso tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xrf iso tri vss sky130_fd_pr__res_high_po w=0.69 l=19 m=1 mult=1
xcf tri vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 m=1 mult=1
cwiso iso vss 2f  $ wire load
cwtri tri vss 2f  $ wire load
.ends ring_bench_load

* supplies, the loads on their own so that power is the ring's
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* control voltage, and a step source that only the capacitance run sets to 20 mV
vtune tune 0 {vdd/2}
vstep vtune tune pwl(0 0 16n 0 16.1n 0)

* charge meter on the step source, 1 mV a femtocoulomb
fmeter 0 charge vstep 1
cmeter charge 0 1p
rmeter charge 0 1t

* band pins
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

xring vtune band0 band1 band2 band3 out tap vdd 0 ring

* outbuf and divider on out, the detector's input stage on tap
xoutbuf out clk_out vload 0 outbuf
cload clk_out 0 200f
xdivider out vload div vload 0 divider
cdiv div 0 12f
xsspd tap vload 0 ring_bench_load

* start from a stage held low, because the balanced operating point can sit still
.ic v(xring.mid)=0

.control
save v(out) v(tap) i(vdd) v(charge)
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
let drift = 0
let covered = 0
let power_mw = 0
let out_duty_pct = 0
let out_low_pct = 0
let out_high_pct = 0
let tap_low_pct = 0
let tap_high_pct = 0
let vtune_cap_ff = 0

* sweep
* the step stays a fiftieth of the slower neighbour's period, because the frequency moves with the step by
* about 0.1 %; the first four cycles after the start are up to 0.4 % short, so the count begins at the fifth rise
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
    let guess = 1.5e-9
    let tstop = 36e-9
    if band > 0
      let guess = period[index - 5]
      let tstop = 13*guess
    else
      if point > 0
        let guess = period[index - 1]
        let tstop = 13*guess
      end
    end
    let tstep = guess/50
    tran $&tstep $&tstop
    meas tran t_first when v(out)=$&vmid rise=5
    meas tran t_second when v(out)=$&vmid rise=6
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
tran $&tstep 15n
meas tran t_first when v(out)=$&vmid rise=5
meas tran t_second when v(out)=$&vmid rise=6
meas tran t_last when v(out)=$&vmid rise=last
meas tran t_fall when v(out)=$&vmid fall=1 td=$&t_first
meas tran t_tap_rise when v(tap)=$&vmid rise=1 td=$&t_first
meas tran t_tap_fall when v(tap)=$&vmid fall=1 td=$&t_first
let cycles = nint((t_last - t_first)/(t_second - t_first))
let f = cycles/(t_last - t_first)
meas tran supply_current avg i(vdd) from=$&t_first to=$&t_last

* swing over whole cycles, in per cent of the supply
meas tran out_min min v(out) from=$&t_first to=$&t_last
meas tran out_max max v(out) from=$&t_first to=$&t_last
meas tran tap_min min v(tap) from=$&t_first to=$&t_last
meas tran tap_max max v(tap) from=$&t_first to=$&t_last
let out_low_pct = 100*out_min/supply
let out_high_pct = 100*out_max/supply
let tap_low_pct = 100*tap_min/supply
let tap_high_pct = 100*tap_max/supply
echo "out_low_pct = $&out_low_pct"
echo "out_high_pct = $&out_high_pct"
echo "tap_low_pct = $&tap_low_pct"
echo "tap_high_pct = $&tap_high_pct"

let power_mw = -supply*supply_current*1e3
let out_duty_pct = 100*(t_fall - t_first)*f
echo "band_1g = $&band"
echo "vtune_1g = $&vt"
echo "freq_1g = $&f"
echo "power_mw = $&power_mw"
echo "out_duty_pct = $&out_duty_pct"

* 10-90 % edges of the supply, only where the swing reaches both levels
* a starved ring can stop short of them (ff at 125 C and 1.71 V), and the swing figures above then show it
let covered = (out_min lt low)*(out_max gt high)*(tap_min lt low)*(tap_max gt high)
if covered
  meas tran out_rise trig v(out) val=$&low rise=1 td=$&t_fall targ v(out) val=$&high rise=1 td=$&t_fall
  meas tran out_fall trig v(out) val=$&high fall=1 td=$&t_first targ v(out) val=$&low fall=1 td=$&t_first
  meas tran tap_rise trig v(tap) val=$&low rise=1 td=$&t_tap_fall targ v(tap) val=$&high rise=1 td=$&t_tap_fall
  meas tran tap_fall trig v(tap) val=$&high fall=1 td=$&t_tap_rise targ v(tap) val=$&low fall=1 td=$&t_tap_rise
  let out_rise_ps = out_rise*1e12
  let out_fall_ps = out_fall*1e12
  let tap_rise_ps = tap_rise*1e12
  let tap_fall_ps = tap_fall*1e12
  echo "out_rise_ps = $&out_rise_ps"
  echo "out_fall_ps = $&out_fall_ps"
  echo "tap_rise_ps = $&tap_rise_ps"
  echo "tap_fall_ps = $&tap_fall_ps"
else
  echo "note: the ring does not swing across 10 to 90 % of the supply at 1.0 GHz, so no edge time is printed"
end

* vtune capacitance from the metered charge, averaged over four cycles before and after the step
* the current is not integrated between edges of out, where the gate current peaks, because the partial steps
* at the window ends then lost about a third of the charge; the drift over the first two windows is taken out
let vt = vmid - 0.01
alter vtune dc = $&vt
alter @vstep[pwl] = [ 0 0 16n 0 16.1n 20m ]
let tstep = period[best]/50
tran $&tstep 25n
meas tran t_base when v(out)=$&vmid rise=1 td=4n
meas tran t_base_end when v(out)=$&vmid rise=5 td=4n
meas tran t_before when v(out)=$&vmid rise=1 td=9.5n
meas tran t_before_end when v(out)=$&vmid rise=5 td=9.5n
meas tran t_after when v(out)=$&vmid rise=1 td=18n
meas tran t_after_end when v(out)=$&vmid rise=5 td=18n
meas tran q_base avg v(charge) from=$&t_base to=$&t_base_end
meas tran q_before avg v(charge) from=$&t_before to=$&t_before_end
meas tran q_after avg v(charge) from=$&t_after to=$&t_after_end
let drift = (q_before - q_base)/(t_before + t_before_end - t_base - t_base_end)
let q_drawn = -1e-12*(q_after - q_before - drift*(t_after + t_after_end - t_before - t_before_end))
let vtune_cap_ff = q_drawn/0.02*1e15
echo "vtune_cap_ff = $&vtune_cap_ff"
.endc

.end
