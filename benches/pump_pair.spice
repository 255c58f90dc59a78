Andsam pump pair on the real ring: CP1 less CP2 over the tap's phase, its balance point and the multiplication there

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

* vctrl and x held together at the bias block's vmid plus a level, each through a sense source for its charge:
* the charge into vctrl is CP1's, and the charge into x is CP2's, so their sum is the net charge into C1
evctrl vctrl_held 0 vmid 0 1
vvctrl vctrl vctrl_held 0
ex x_held 0 vmid 0 1
vx x x_held 0

* sub-sampling pumps on, helper idle; the code follows the band below
vss_en ss_en 0 {vdd}
vhlp_act hlp_act 0 0
vcode0 pcode0 0 0
vcode1 pcode1 0 0
vcode2 pcode2 0 0

* reference through a kit buffer from a source with 200 ps edges, low (tracking) until its first edge; edges
* left at 1 us are never reached
vrefsource refsource 0 pwl(0 0
+ {r0-100p} 0 {r0+100p} {vdd} {r0+12.4n} {vdd} {r0+12.6n} 0
+ {r1-100p} 0 {r1+100p} {vdd} {r1+12.4n} {vdd} {r1+12.6n} 0
+ {r2-100p} 0 {r2+100p} {vdd} {r2+12.4n} {vdd} {r2+12.6n} 0
+ {r3-100p} 0 {r3+100p} {vdd} {r3+12.4n} {vdd} {r3+12.6n} 0
+ {r4-100p} 0 {r4+100p} {vdd} {r4+12.4n} {vdd} {r4+12.6n} 0
+ {r5-100p} 0 {r5+100p} {vdd} {r5+12.4n} {vdd} {r5+12.6n} 0
+ {r6-100p} 0 {r6+100p} {vdd} {r6+12.4n} {vdd} {r6+12.6n} 0
+ {r7-100p} 0 {r7+100p} {vdd} {r7+12.4n} {vdd} {r7+12.6n} 0
+ {r8-100p} 0 {r8+100p} {vdd} {r8+12.4n} {vdd} {r8+12.6n} 0
+ {r9-100p} 0 {r9+100p} {vdd} {r9+12.4n} {vdd} {r9+12.6n} 0
+ {r10-100p} 0 {r10+100p} {vdd} {r10+12.4n} {vdd} {r10+12.6n} 0)
xrefbuf refsource 0 0 drive drive ref sky130_fd_sc_hd__clkbuf_2
cwref ref 0 10f

xdut ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias_ss vdd 0 sspd

* a current pulse on the tap starts the ring, because the balanced operating point can sit still; an .ic on a
* ring node instead left the operating point unsolved on some mismatch samples; the triangle starts at its own mean
ikick tap 0 pulse(0 100u 0.1n 10p 10p 200p 1)

* some mismatch samples' operating points converge only in finer source steps than the default
.options srcsteps=200
.ic v(xdut.tri)={bottom}

.control
save v(out) v(tap) v(ref) v(xdut.iso) v(xdut.ctop) v(xdut.cbot) v(xdut.trk) i(vvctrl) i(vx)
let half = supply/2
let target = 1e9
let band = 0
let low = 0
let high = 15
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
let zero_from = 0
let t_zero = 0
let t_ref = 0
let t_track = 0
let t_tap = 0
let delay_zero = 0
let delay_sample = 0
let delay_drive = 0
let lock = 0
let guess = 0
let offset = 0
let edge = 0
let k = 0
let i = 0
let j = 0
let from = 0
let stop = 0
let q1 = 0
let q2 = 0
let code = 0
let bit = 0
let vc = 0
let lvl = 0
let tries = 0
let done = 0
let coarse = 0
let found = 0
let balanced = 0
let crossing = 0
let zero = 0
let gap = 0
let mo = 0
let mn = 0
let ops = 0
let net_low = 0
let net_high = 0
let b0 = 0
let b1 = 0
let b2 = 0
let lv = 0
let first = 0
let last = 0
let qq1 = 0
let qq2 = 0
let nl = 0
let nh = 0
let zero_ps = 0
let npts = 0
let pick = 0
let secants = 0
let swept = 0
let swept_zero = 0
let nearer = 0
let wrap = 0
let swept_offsets = vector(2)
let swept_q1 = vector(2)
let swept_q2 = vector(2)
let o0 = 0
let o1 = 0
let n0 = 0
let n1 = 0
let offsets = vector(11)
let q1s = vector(11)
let q2s = vector(11)
let net = vector(11)
let levels = vector(3)
let levels[1] = -0.3
let levels[2] = 0.3
* the pump table's code of each band, band 0 first (rtl/andsam_pump_table_pkg.sv, written by make table; a unit
* test holds this list to the package)
let table = vector(16)
compose table values 1 1 2 2 2 1 1 2 2 2 2 2 2 2 3 4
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
  tran $&tstep 13n 0 $&tstep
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
  tran $&tstep 13n 0 $&tstep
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

echo "pumps_ring: band $&band vtune $&vt freq $&f"
let code = table[band]
let bit = code - 2*floor(code/2)
let b0 = bit*supply
let bit = floor(code/2) - 2*floor(code/4)
let b1 = bit*supply
let bit = floor(code/4)
let b2 = bit*supply

* first run: the sampler tracks for 30 ns, then one reference edge gives the delay to the hold
* reset drops every alter, so the band, vtune, code and level are set again after each
alterparam bottom = $&iso_mean
alterparam r0 = 31n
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
alter vcode0 dc = $&b0
alter vcode1 dc = $&b1
alter vcode2 dc = $&b2
tran $&tstep 34n 0 $&tstep
meas tran start when v(tap)=$&half rise=1 td=8n
meas tran anchor when v(tap)=$&half rise=1 td=30n
let cycles = nint((anchor - start)*f)
let period = (anchor - start)/cycles
let difference = v(xdut.ctop) - v(xdut.cbot)
* from two periods before the anchor, because a fall just after it can come after the hold, and the guess below
* is taken modulo the period anyway
let zero_from = anchor - 2*period
meas tran t_zero when difference=0 fall=1 td=$&zero_from
meas tran t_ref when v(ref)=$&half rise=1
meas tran t_track when v(xdut.trk)=$&half fall=1 td=$&t_ref
meas tran iso_mean avg v(xdut.iso) from=$&start to=$&anchor
let delay_zero = t_zero - anchor
let delay_sample = t_track - t_ref
let delay_drive = t_ref - 31n

* first guess of the balance point: the hold falls where the tracked difference falls through zero
let guess = delay_sample - delay_zero
let guess = guess - period*floor(guess/period + 0.5)
alterparam bottom = $&iso_mean

* each level: points 60 ps apart about the guess (four at the first level's first try, two after it), after two
* warm-up edges; a rising zero of the net charge between two of them is the balance point, and otherwise a secant
* step moves them; where neither finds it, ten points 100 ps apart over the whole ring period decide whether CP1
* less CP2 crosses zero at all
* the first cycle after the operating point reads several femtocoulombs off and the second still a little;
* warm-ups one step before the first point keep the steps into both points equal
let lv = 0
while lv < 3
  let lvl = levels[lv]
  let vc = half + lvl
  let tries = 0
  let done = 0
  let coarse = 0
  let balanced = 0
  let secants = 0
  let swept = 0
  while done = 0
    let npts = 2
    if lv = 0
      if tries = 0
        let npts = 4
      end
    end
    let last = 1 + npts
    if coarse = 1
      let last = 10
    end
    let k = 0
    while k < 11
      let offset = guess - (npts + 1)*30e-12
      if k > 1
        let offset = guess + (k - 2 - (npts - 1)/2)*60e-12
      end
      if coarse = 1
        let offset = guess
        if k > 0
          let offset = guess + (k - 5.5)*100e-12
        end
      end
      let edge = 12e-9 + 25e-9*k + offset
      let edge = anchor + period*nint((edge - anchor)/period) - offset - delay_drive
      if k > last
        let edge = 1e-6 + 25e-9*k
      else
        let stop = edge + 12.5e-9
      end
      alterparam r$&k = $&edge
      let k = k + 1
    end
    reset
    save v(out) v(tap) v(ref) v(xdut.iso) i(vvctrl) i(vx)
    alter vtune dc = $&vt
    let level = (band - 2*floor(band/2))*supply
    alter vband0 dc = $&level
    let level = (floor(band/2) - 2*floor(band/4))*supply
    alter vband1 dc = $&level
    let level = (floor(band/4) - 2*floor(band/8))*supply
    alter vband2 dc = $&level
    let level = floor(band/8)*supply
    alter vband3 dc = $&level
    alter vcode0 dc = $&b0
    alter vcode1 dc = $&b1
    alter vcode2 dc = $&b2
    alter vvctrl dc = $&lvl
    alter vx dc = $&lvl
    tran $&tstep $&stop 0 $&tstep
    let first = 2 - coarse
    let k = first
    while k < last + 1
      let edge = k + 1
      meas tran t_ref when v(ref)=$&half rise=$&edge
      let from = t_ref + guess + (k - 2 - (npts - 1)/2)*60e-12 - period/2
      if coarse = 1
        let from = t_ref + guess + (k - 5.5)*100e-12 - period/2
      end
      meas tran t_tap when v(tap)=$&half rise=1 td=$&from
      * the pulse ends about 8 ns after the edge at ss, and the charge after it is the switches' leakage
      let from = t_ref - 2e-9
      let stop = t_ref + 12e-9
      meas tran q1 integ i(vvctrl) from=$&from to=$&stop
      meas tran q2 integ i(vx) from=$&from to=$&stop
      let i = k - first
      let offsets[i] = t_tap - t_ref
      let q1s[i] = q1
      let q2s[i] = -q2
      let net[i] = q1 + q2
      let k = k + 1
    end

    if coarse = 0
      * the rising zero between neighbouring points nearest the guess
      let i = 0
      while i < npts - 1
        let o0 = offsets[i]*1e12
        let o1 = offsets[i + 1]*1e12
        let n0 = net[i]*1e15
        let n1 = net[i + 1]*1e15
        echo "pumps_try: vctrl $&vc offset_ps $&o0 $&o1 net_fc $&n0 $&n1"
        if net[i] < 0
          if net[i + 1] >= 0
            let crossing = offsets[i] + (offsets[i + 1] - offsets[i])*net[i]/(net[i] - net[i + 1])
            if done = 0
              let zero = crossing
              let pick = i
            end
            if abs(crossing - guess) < abs(zero - guess)
              let zero = crossing
              let pick = i
            end
            let balanced = 1
            let done = 1
          end
        end
        let i = i + 1
      end
      if done = 0
        * up to two secant steps on the middle pair, where the net charge rises with the offset and points at a
        * zero within 150 ps; then the whole period, once
        let coarse = 1
        let i = npts/2 - 1
        let slope = (net[i + 1] - net[i])/(offsets[i + 1] - offsets[i])
        if slope > 0
          let mo = (offsets[i] + offsets[i + 1])/2
          let mn = (net[i] + net[i + 1])/2
          let zero = mo - mn/slope
          if abs(zero - guess) < 150e-12
            if secants < 2
              let coarse = 0
              let guess = zero
              let secants = secants + 1
            end
          end
        end
        if coarse = 1
          if swept = 1
            * the sweep found a zero that the closer points miss: its own pair 100 ps apart stands
            let coarse = 0
            let done = 1
            let balanced = 1
            let zero = swept_zero
            let pick = 0
            let offsets[0] = swept_offsets[0]
            let offsets[1] = swept_offsets[1]
            let q1s[0] = swept_q1[0]
            let q1s[1] = swept_q1[1]
            let q2s[0] = swept_q2[0]
            let q2s[1] = swept_q2[1]
          end
        end
      end
    else
      * the rising zero nearest the guess, the pair from the last point round to the first included
      let found = 0
      let net_low = net[0]
      let net_high = net[0]
      let i = 0
      while i < 10
        if net[i] < net_low
          let net_low = net[i]
        end
        if net[i] > net_high
          let net_high = net[i]
        end
        let j = i + 1
        if j = 10
          let j = 0
        end
        let gap = offsets[j] - offsets[i]
        if gap < 0
          let gap = gap + period
        end
        if net[i] < 0
          if net[j] >= 0
            let crossing = offsets[i] + gap*net[i]/(net[i] - net[j])
            let wrap = period*floor((crossing - guess)/period + 0.5)
            let crossing = crossing - wrap
            let nearer = 0
            if found = 0
              let nearer = 1
            end
            if abs(crossing - guess) < abs(zero - guess)
              let nearer = 1
            end
            if nearer = 1
              let zero = crossing
              let swept_offsets[0] = offsets[i] - wrap
              let swept_offsets[1] = offsets[i] + gap - wrap
              let swept_q1[0] = q1s[i]
              let swept_q1[1] = q1s[j]
              let swept_q2[0] = q2s[i]
              let swept_q2[1] = q2s[j]
            end
            let found = 1
          end
        end
        let i = i + 1
      end
      let coarse = 0
      let swept = 1
      if found = 1
        let guess = zero
        let swept_zero = zero
      else
        let done = 1
        let nl = net_low*1e15
        let nh = net_high*1e15
        echo "pumps_span: code $&code vctrl $&vc net_low_fc $&nl net_high_fc $&nh"
      end
    end
    let tries = tries + 1
    if done = 0
      if tries > 5
        echo "error: the balance search at vctrl $&vc did not settle"
        quit 1
      end
    end
  end

  echo "pumps_balance: code $&code vctrl $&vc balanced $&balanced"
  if balanced = 1
    let guess = zero
    let k = 0
    while k < 2
      let ops = (offsets[pick + k] - zero)*1e12
      let qq1 = q1s[pick + k]
      let qq2 = q2s[pick + k]
      echo "pumps: code $&code vctrl $&vc offset_ps $&ops q1 $&qq1 q2 $&qq2"
      let k = k + 1
    end
    let zero_ps = zero*1e12
    echo "pumps_zero: code $&code vctrl $&vc offset_ps $&zero_ps"
  end
  let lv = lv + 1
end
.endc

.end
