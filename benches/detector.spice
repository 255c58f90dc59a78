Andsam sampling detector on the real ring: CP1 and CP2 charge against the reference edge's offset at 1.0 GHz, code 3

.csparam supply = {vdd}
.param bottom={vdd/2}
.param r0=1u r1=1.025u r2=1.05u r3=1.075u r4=1.1u r5=1.125u r6=1.15u r7=1.175u r8=1.2u r9=1.225u r10=1.25u

* supplies
vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* control voltage and band pins
vtune vtune 0 {vdd/2}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vn25 n25 0 {vdd}

* ring with its loads in the loop
xring vtune band0 band1 band2 band3 out tap vdd 0 ring
xoutbuf out clk_out vdd 0 outbuf
cload clk_out 0 200f
xdivider out n25 div vdd 0 divider
cdiv div 0 10f

* bias block, for vmid and the pump bias; a diode stands for the helper's bias input
iref drive iref 10u
xbias iref ibias_ss ibias_hp vmid vdd 0 bias
xhelper_load ibias_hp ibias_hp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl and x held at the bias block's vmid, each through a sense source for its charge
evctrl vctrl_held 0 vmid 0 1
vvctrl vctrl vctrl_held 0
ex x_held 0 vmid 0 1
vx x x_held 0

* pumps on at code 3
vss_en ss_en 0 {vdd}
vhlp_act hlp_act 0 0
vcode0 pcode0 0 {vdd}
vcode1 pcode1 0 {vdd}
vcode2 pcode2 0 0

* reference through a kit inverter, low (tracking) until its first edge; edges left at 1 us are never reached
vrefsource refsource 0 pwl(0 {vdd}
+ {r0-50p} {vdd} {r0+50p} 0 {r0+12.45n} 0 {r0+12.55n} {vdd}
+ {r1-50p} {vdd} {r1+50p} 0 {r1+12.45n} 0 {r1+12.55n} {vdd}
+ {r2-50p} {vdd} {r2+50p} 0 {r2+12.45n} 0 {r2+12.55n} {vdd}
+ {r3-50p} {vdd} {r3+50p} 0 {r3+12.45n} 0 {r3+12.55n} {vdd}
+ {r4-50p} {vdd} {r4+50p} 0 {r4+12.45n} 0 {r4+12.55n} {vdd}
+ {r5-50p} {vdd} {r5+50p} 0 {r5+12.45n} 0 {r5+12.55n} {vdd}
+ {r6-50p} {vdd} {r6+50p} 0 {r6+12.45n} 0 {r6+12.55n} {vdd}
+ {r7-50p} {vdd} {r7+50p} 0 {r7+12.45n} 0 {r7+12.55n} {vdd}
+ {r8-50p} {vdd} {r8+50p} 0 {r8+12.45n} 0 {r8+12.55n} {vdd}
+ {r9-50p} {vdd} {r9+50p} 0 {r9+12.45n} 0 {r9+12.55n} {vdd}
+ {r10-50p} {vdd} {r10+50p} 0 {r10+12.45n} 0 {r10+12.55n} {vdd})
xrefn ref refsource 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp ref refsource drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref ref 0 10f

xdut ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias_ss vdd 0 sspd

* start from a ring stage held low, because the balanced operating point can sit still
* the sampler's plates start at the triangle's mean, because a bottom-plate reference that low-passes the triangle
* would otherwise take hundreds of ns to settle
.ic v(xring.mid)=0 v(xdut.tri)={bottom} v(xdut.cbot)={bottom}

.control
save v(out) v(tap) v(ref) v(xdut.iso) v(xdut.ctop) v(xdut.cbot) v(xdut.trk) i(vvctrl) i(vx)
let half = supply/2
let target = 1e9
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
let tstep = 20e-12
let f = 0
let t_first = 0
let t_second = 0
let t_last = 0
let cycles = 0
let step = 0
let iso_mean = 0
let start = 0
let anchor = 0
let period = 0
let t_zero = 0
let t_ref = 0
let t_track = 0
let delay_zero = 0
let delay_sample = 0
let delay_drive = 0
let lock = 0
let offset = 0
let count = 0
let edge = 0
let k = 0
let t_tap = 0
let from = 0
let stop = 0
let q1 = 0
let q2 = 0
let offset_ps = 0
let t_window = 0
let t_window_end = 0
let top_mean = 0
let bottom_mean = 0
let triangle_offset_mv = 0
let frequency_ghz = 0
let centre = 0
let found = 0
let crossing = 0
let i = 0
let offsets = vector(10)
let net = vector(10)
let charge = vector(10)
let zero = 0
let lead = 0
let slip = 0
let spacing = 0
let late = 0
let sweep = 0

* band, by halving over 0 to 15 with vtune at vmid
alter vtune dc = $&half
let low = 0
let high = 15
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
  tran $&tstep 19n 0 $&tstep
  meas tran t_first when v(out)=$&half rise=3
  meas tran t_second when v(out)=$&half rise=4
  meas tran t_last when v(out)=$&half rise=last
  let cycles = nint((t_last - t_first)/(t_second - t_first))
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
let vt_last = half
let vt = half + 0.1
if f_last > target
  let vt = half - 0.1
end
let step = 0
while step < 6
  alter vtune dc = $&vt
  tran $&tstep 19n 0 $&tstep
  meas tran t_first when v(out)=$&half rise=3
  meas tran t_second when v(out)=$&half rise=4
  meas tran t_last when v(out)=$&half rise=last
  let cycles = nint((t_last - t_first)/(t_second - t_first))
  let f = cycles/(t_last - t_first)
  meas tran iso_mean avg v(xdut.iso) from=$&t_first to=$&t_last
  if abs(f/target - 1) < 0.002
    break
  end
  let slope = (f - f_last)/(vt - vt_last)
  let vt_last = vt
  let f_last = f
  let vt = vt + (target - f)/slope
  if vt > half + 0.3
    let vt = half + 0.3
  end
  if vt < half - 0.3
    let vt = half - 0.3
  end
  let step = step + 1
end
if abs(f/target - 1) >= 0.002
  echo "error: no vtune in the control window of band $&band gives 1.0 GHz, the last run gave $&f Hz"
  quit 1
end
echo "detector_ring: band $&band vtune $&vt freq $&f"

* first run: the sampler tracks for 100 ns, then one reference edge gives the delay to the hold
* reset drops every alter, so the band and vtune are set again after each
alterparam bottom = $&iso_mean
alterparam r0 = 110n
reset
save v(out) v(tap) v(ref) v(xdut.iso) v(xdut.ctop) v(xdut.cbot) v(xdut.trk) i(vvctrl) i(vx)
alter vtune dc = $&vt
let level = (band - 2*floor(band/2))*supply
alter vband0 dc = $&level
let level = (floor(band/2) - 2*floor(band/4))*supply
alter vband1 dc = $&level
let level = (floor(band/4) - 2*floor(band/8))*supply
alter vband2 dc = $&level
let level = floor(band/8)*supply
alter vband3 dc = $&level
tran $&tstep 113n 0 $&tstep
meas tran start when v(tap)=$&half rise=1 td=20n
meas tran anchor when v(tap)=$&half rise=1 td=100n
let count = nint((anchor - start)*f)
let period = (anchor - start)/count
let frequency_ghz = 1e-9/period
let difference = v(xdut.ctop) - v(xdut.cbot)
meas tran t_zero when difference=0 fall=1 td=$&anchor
meas tran t_ref when v(ref)=$&half rise=1
meas tran t_track when v(xdut.trk)=$&half fall=1 td=$&t_ref
meas tran iso_mean avg v(xdut.iso) from=$&start to=$&anchor
let delay_zero = t_zero - anchor
let delay_sample = t_track - t_ref
let delay_drive = t_ref - 110n

* first guess of the lock point: the hold falls where the tracked difference falls through zero
let lock = delay_sample - delay_zero
let lock = lock - period*floor(lock/period + 0.5)
echo "detector_lock: period $&period guess $&lock"

* coarse sweep over one ring period about the guess, after a warm-up edge
alterparam bottom = $&iso_mean
let k = 0
while k < 11
  let offset = lock
  if k > 0
    let offset = lock + (k - 5.5)*100e-12
  end
  let edge = 25e-9 + 25e-9*k + offset
  let edge = anchor + period*nint((edge - anchor)/period) - offset - delay_drive
  alterparam r$&k = $&edge
  let stop = edge + 20.5e-9
  let k = k + 1
end
reset
save v(out) v(tap) v(ref) v(xdut.iso) v(xdut.ctop) v(xdut.cbot) v(xdut.trk) i(vvctrl) i(vx)
alter vtune dc = $&vt
let level = (band - 2*floor(band/2))*supply
alter vband0 dc = $&level
let level = (floor(band/2) - 2*floor(band/4))*supply
alter vband1 dc = $&level
let level = (floor(band/4) - 2*floor(band/8))*supply
alter vband2 dc = $&level
let level = floor(band/8)*supply
alter vband3 dc = $&level
tran $&tstep $&stop 0 $&tstep
let k = 1
while k < 11
  let edge = k + 1
  meas tran t_ref when v(ref)=$&half rise=$&edge
  let from = t_ref + lock - period/2
  meas tran t_tap when v(tap)=$&half rise=1 td=$&from
  let from = t_ref - 5e-9
  let stop = t_ref + 20e-9
  meas tran q1 integ i(vvctrl) from=$&from to=$&stop
  meas tran q2 integ i(vx) from=$&from to=$&stop
  let offsets[k - 1] = t_tap - t_ref
  let net[k - 1] = q1 + q2
  let charge[k - 1] = q1
  let offset_ps = (t_tap - t_ref)*1e12
  let q2 = -q2
  echo "detector: sweep 1 offset_ps $&offset_ps q1 $&q1 q2 $&q2"
  let k = k + 1
end

* the balance point, where CP1 and CP2 move equal charge, is the rising zero of their difference nearest the guess
let found = 0
let i = 0
while i < 9
  if net[i] < 0
    if net[i + 1] >= 0
      let crossing = offsets[i] + (offsets[i + 1] - offsets[i])*net[i]/(net[i] - net[i + 1])
      if found = 0
        let centre = crossing
      end
      if abs(crossing - lock) < abs(centre - lock)
        let centre = crossing
      end
      let found = 1
    end
  end
  let i = i + 1
end
if found = 0
  echo "error: CP1 and CP2 charges never balance over one ring period"
  quit 1
end

* CP1's own rising zero nearest the balance point
let found = 0
let i = 0
while i < 9
  if charge[i] < 0
    if charge[i + 1] >= 0
      let crossing = offsets[i] + (offsets[i + 1] - offsets[i])*charge[i]/(charge[i] - charge[i + 1])
      if found = 0
        let zero = crossing
      end
      if abs(crossing - centre) < abs(zero - centre)
        let zero = crossing
      end
      let found = 1
    end
  end
  let i = i + 1
end
if found = 0
  echo "error: CP1's charge has no rising zero over one ring period"
  quit 1
end

* the placed edges slip against the tap as the sweep goes on, so the fine sweep is corrected by the coarse one's slip
let lead = offsets[0] - (lock - 4.5*100e-12)
let late = offsets[9] - (lock + 4.5*100e-12)
let slip = (late - lead)/9

* fine sweeps over CP1's zero and the balance point, up and then down, each after two warm-up edges one step
* before its first point; a cycle keeps some memory of the step into it, and the drift over the sweep cancels
* between the two directions
let spacing = (abs(zero - centre) + 60e-12)/6
if spacing < 15e-12
  let spacing = 15e-12
end
let centre = (zero + centre)/2
let sweep = 1
foreach direction 1 -1
  let sweep = sweep + 1
  let k = 0
  while k < 11
    let offset = centre - 4*$direction*spacing
    if k > 1
      let offset = centre + (k - 5)*$direction*spacing
    end
    let offset = offset - lead - (k - 1)*slip
    let edge = 25e-9 + 25e-9*k + offset
    let edge = anchor + period*nint((edge - anchor)/period) - offset - delay_drive
    if k > 8
      let edge = 1e-6 + 25e-9*k
    else
      let stop = edge + 20.5e-9
    end
    alterparam r$&k = $&edge
    let k = k + 1
  end
  reset
  save v(out) v(tap) v(ref) v(xdut.iso) v(xdut.ctop) v(xdut.cbot) v(xdut.trk) i(vvctrl) i(vx)
  alter vtune dc = $&vt
  let level = (band - 2*floor(band/2))*supply
  alter vband0 dc = $&level
  let level = (floor(band/2) - 2*floor(band/4))*supply
  alter vband1 dc = $&level
  let level = (floor(band/4) - 2*floor(band/8))*supply
  alter vband2 dc = $&level
  let level = floor(band/8)*supply
  alter vband3 dc = $&level
  tran $&tstep $&stop 0 $&tstep
  let k = 2
  while k < 9
    let edge = k + 1
    meas tran t_ref when v(ref)=$&half rise=$&edge
    let from = t_ref + centre - period/2
    meas tran t_tap when v(tap)=$&half rise=1 td=$&from
    let from = t_ref - 5e-9
    let stop = t_ref + 20e-9
    meas tran q1 integ i(vvctrl) from=$&from to=$&stop
    meas tran q2 integ i(vx) from=$&from to=$&stop
    let offset_ps = (t_tap - t_ref)*1e12
    let q2 = -q2
    echo "detector: sweep $&sweep offset_ps $&offset_ps q1 $&q1 q2 $&q2"
    let k = k + 1
  end
end

* the tracked difference over whole ring cycles of the last track phase
let from = t_ref - 10e-9
meas tran t_window when v(tap)=$&half rise=1 td=$&from
meas tran t_window_end when v(tap)=$&half rise=8 td=$&from
meas tran top_mean avg v(xdut.ctop) from=$&t_window to=$&t_window_end
meas tran bottom_mean avg v(xdut.cbot) from=$&t_window to=$&t_window_end
let triangle_offset_mv = 1e3*(top_mean - bottom_mean)
echo "detector_level: top $&top_mean bottom $&bottom_mean"
echo "freq_ghz = $&frequency_ghz"
echo "triangle_offset_mv = $&triangle_offset_mv"
.endc

.end
