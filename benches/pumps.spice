sspd pumps: CP1 and CP2 charge per reference cycle against the tap offset, codes 0 and 7, over the control window

.csparam supply = {vdd}
.param c=0 lvl=0 b0=0 b1=0 b2=0 t0=5n period=25n
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0

* supplies and held loop nodes
vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}
vctrl vctrl 0 {vdd/2+lvl}
vx x 0 {vdd/2+lvl}
ibias drive ibias 10u
ven ss_en 0 {vdd}
vhelper hlp_act 0 0
vcode0 pcode0 0 {b0*vdd}
vcode1 pcode1 0 {b1*vdd}
vcode2 pcode2 0 {b2*vdd}

* reference: one rising edge a cycle, each moved by its own offset
vrefsource refsource 0 pwl(0 {vdd}
+ {t0+0*period+c+d0-50p} {vdd} {t0+0*period+c+d0+50p} 0 {t0+0*period+c+d0+12.45n} 0 {t0+0*period+c+d0+12.55n} {vdd}
+ {t0+1*period+c+d1-50p} {vdd} {t0+1*period+c+d1+50p} 0 {t0+1*period+c+d1+12.45n} 0 {t0+1*period+c+d1+12.55n} {vdd}
+ {t0+2*period+c+d2-50p} {vdd} {t0+2*period+c+d2+50p} 0 {t0+2*period+c+d2+12.45n} 0 {t0+2*period+c+d2+12.55n} {vdd}
+ {t0+3*period+c+d3-50p} {vdd} {t0+3*period+c+d3+50p} 0 {t0+3*period+c+d3+12.45n} 0 {t0+3*period+c+d3+12.55n} {vdd}
+ {t0+4*period+c+d4-50p} {vdd} {t0+4*period+c+d4+50p} 0 {t0+4*period+c+d4+12.45n} 0 {t0+4*period+c+d4+12.55n} {vdd}
+ {t0+5*period+c+d5-50p} {vdd} {t0+5*period+c+d5+50p} 0 {t0+5*period+c+d5+12.45n} 0 {t0+5*period+c+d5+12.55n} {vdd}
+ {t0+6*period+c+d6-50p} {vdd} {t0+6*period+c+d6+50p} 0 {t0+6*period+c+d6+12.45n} 0 {t0+6*period+c+d6+12.55n} {vdd}
+ {t0+7*period+c+d7-50p} {vdd} {t0+7*period+c+d7+50p} 0 {t0+7*period+c+d7+12.45n} 0 {t0+7*period+c+d7+12.55n} {vdd}
+ {t0+8*period+c+d8-50p} {vdd} {t0+8*period+c+d8+50p} 0 {t0+8*period+c+d8+12.45n} 0 {t0+8*period+c+d8+12.55n} {vdd}
+ {t0+9*period+c+d9-50p} {vdd} {t0+9*period+c+d9+50p} 0 {t0+9*period+c+d9+12.45n} 0 {t0+9*period+c+d9+12.55n} {vdd}
+ {t0+10*period+c+d10-50p} {vdd} {t0+10*period+c+d10+50p} 0 {t0+10*period+c+d10+12.45n} 0 {t0+10*period+c+d10+12.55n} {vdd})
xrefn ref refsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp ref refsource drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwref ref vss 10f

* tap: 1.0 GHz through a ring-like stage; the odd delay and the 13 ps step keep the tap's breakpoints
* off the time grid, where a round pair once stalled ngspice on a 1e-23 s step
vtapsource tapsource 0 pulse({vdd} 0 0.5137n 100p 100p 400p 1n)
xtapn tap tapsource vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtapp tap tapsource drive drive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwtap tap vss 10f

xdut ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias vdd vss sspd

* klu took 5 % off a one-thread run of the drawn block, with every printed charge the same to five digits
.options klu

.control
* every run is two warm-up cycles, then tap offsets of -20 and +20 ps about the lock point, on one staircase
* of 40 ps steps (-60, -60, -20, +20 ps)
* the first cycle after the operating point reads several femtocoulombs off and the second still 2 % of the
* signal at ss; a cycle also keeps some memory of the step into it, which equal steps make the same for both
let half = supply/2
set half = "$&half"
let codes = 0*vector(6)
let levels = 0*vector(6)
let codes[3] = 7
let codes[4] = 7
let codes[5] = 7
let levels[1] = -0.3
let levels[2] = 0.3
let levels[3] = -0.3
let levels[5] = 0.3
* the first guess of the lock point: the drawn block's nominal sample balances at +19, +24 and +6 ps at tt, ss
* and ff (signoff sim signoff/sspd.toml pumps, 2026-12-24, 19:55 UTC), and a guess within about 15 ps saves the
* first job's repeat; the reference's shift and the tap's offset move together, offset = -405 ps - center
let center = -420e-12
let lock = 15e-12
let offset = vector(11)
let q1 = vector(11)
let q2 = vector(11)
let job = 0
let tries = 0
let code = 0
let level = 0
let found = 0
let dk = 0
let k = 0
let i = 0
let j = 0
let edge = 0
let from = 0
let start = 0
let stop = 0
let gap = 0
let step = 0
let shift = 0
let tstop = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let mo = 0
let mq = 0
let slope = 0
let zero = 0
let secant = 0
let secants = 0
let vc = 0
let ops = 0
let qq1 = 0
let qq2 = 0
let power = 0

* the first job, code 0 at mid window, also finds the lock point that the others use: it is repeated
* from the crossing it finds when that lies over 15 ps from where it was placed
while job < 6
  let code = codes[job]
  let level = levels[job]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam lvl = $&level
  alterparam c = $&center
  alterparam d0 = 60e-12
  alterparam d1 = 60e-12
  alterparam d2 = 20e-12
  alterparam d3 = -20e-12
  reset
  let tstop = 100.5n + center
  tran 13p $&tstop
  let k = 0
  while k < 2
    let edge = k + 3
    meas tran tref when v(ref)=$half rise=$&edge
    let from = tref + lock - 0.5n
    meas tran ttap when v(tap)=$half rise=1 td=$&from
    let start = tref - 5n
    let stop = tref + 20n
    meas tran qa integ i(vctrl) from=$&start to=$&stop
    meas tran qb integ i(vx) from=$&start to=$&stop
    let offset[k] = ttap - tref
    let q1[k] = qa
    let q2[k] = -qb
    let k = k + 1
  end

  * offsets are printed from this run's own balance point, the zero crossing of CP1 less CP2, where the loop settles
  let mo = (offset[0] + offset[1])/2
  let mq = (q1[0] - q2[0] + q1[1] - q2[1])/2
  let slope = (q1[0] - q2[0] - q1[1] + q2[1])/(offset[0] - offset[1])
  let zero = mo - mq/slope

  if job = 0
    if (q1[0] - q2[0])*(q1[1] - q2[1]) > 0
      * no crossing within 20 ps, but a rising slope that points at one within 200 ps: one secant step, once a run
      * and outside the search's own count of tries, which costs one 100 ns job where the search below costs a
      * 285 ns run and a job (with the schematic's first guess of -75 ps, most runs at tt and ss used to search)
      let shift = mo - zero
      let secant = 0
      if slope > 0
        if abs(shift) < 200e-12
          if secants < 1
            let secant = 1
          end
        end
      end
      if secant = 1
        let secants = 1
        let center = center + shift
        let lock = zero
        continue
      end

      let tries = tries + 1
      if tries > 2
        echo "error: the lock search did not settle"
        quit 1
      end

      * no crossing and no secant step: search the whole ring period in steps of 100 ps, after a warm-up cycle
      alterparam c = 0
      alterparam d0 = -600e-12
      let k = 1
      while k < 11
        let dk = -600e-12 + 100e-12*k
        alterparam d$&k = $&dk
        let k = k + 1
      end
      reset
      tran 13p 285n
      let k = 1
      while k < 11
        let edge = k + 1
        meas tran tref when v(ref)=$half rise=$&edge
        let from = tref - 0.5n
        meas tran ttap when v(tap)=$half rise=1 td=$&from
        let start = tref - 5n
        let stop = tref + 20n
        meas tran qa integ i(vctrl) from=$&start to=$&stop
        meas tran qb integ i(vx) from=$&start to=$&stop
        let offset[k] = ttap - tref
        let q1[k] = qa + qb
        let k = k + 1
      end

      * the rising zero crossing of CP1 less CP2 against offset, taken round the period (q1 holds the net here)
      let found = 0
      let i = 1
      while i < 11
        let j = 1
        while j < 11
          let gap = offset[j] - offset[i]
          if gap < -0.5n
            let gap = gap + 1n
          end
          if gap > 50e-12
            if gap < 150e-12
              if q1[i] < 0
                if q1[j] >= 0
                  let step = gap*q1[i]/(q1[i] - q1[j])
                  let lock = offset[i] + step
                  let center = -600e-12 + 100e-12*i - step
                  let found = 1
                end
              end
            end
          end
          let j = j + 1
        end
        let i = i + 1
      end
      if found = 0
        echo "error: CP1 less CP2 has no rising zero crossing over one ring period"
        quit 1
      end
      continue
    end
    let shift = mo - zero
    let center = center + shift
    let lock = zero
    if abs(shift) > 15e-12
      let tries = tries + 1
      if tries > 2
        echo "error: the lock search did not settle"
        quit 1
      end
      continue
    end
  end

  let vc = half + level
  let k = 0
  while k < 2
    let ops = (offset[k] - zero)*1e12
    let qq1 = q1[k]
    let qq2 = q2[k]
    echo "pumps: code $&code vctrl $&vc offset_ps $&ops q1 $&qq1 q2 $&qq2"
    let k = k + 1
  end
  if code = 7
    if level = 0
      meas tran supply_current avg i(vsupply) from=30n to=80n
      let power = -supply_current*supply*1e3
      echo "power_mw = $&power"
    end
  end
  let job = job + 1
end
let lock_ps = lock*1e12
echo "pumps lock at $&lock_ps ps of tap after ref"
.endc
.end
