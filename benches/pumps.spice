sspd pumps: CP1 and CP2 charge per reference cycle against the tap offset, codes 0 and 7, over the control window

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

* tap: 1.0 GHz through a ring-like stage; the odd delay and the 9 ps step keep the tap's breakpoints
* off the time grid, where a round pair once stalled ngspice on a 1e-23 s step
vtapsource tapsource 0 pulse({vdd} 0 0.5137n 100p 100p 400p 1n)
xtapn tap tapsource vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtapp tap tapsource drive drive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwtap tap vss 10f

xdut ref tap vctrl x vmid pcode0 pcode1 pcode2 ss_en hlp_act ibias vdd vss sspd

.control
* coarse search over one ring period at code 0, mid window, after a warm-up cycle
alterparam d0 = -500e-12
let k = 1
while k < 11
  let dk = -600e-12 + 100e-12*k
  alterparam d$&k = $&dk
  let k = k + 1
end
reset
tran 9p 285n
let half = v(vdd)[0]/2
set half = "$&half"
let offset = vector(11)
let q1 = vector(11)
let k = 1
while k < 11
  let edge = k + 1
  meas tran tref when v(ref)=$half rise=$&edge
  let from = tref - 0.5n
  meas tran ttap when v(tap)=$half rise=1 td=$&from
  let start = tref - 5n
  let stop = tref + 20n
  meas tran qa integ i(vctrl) from=$&start to=$&stop
  let offset[k] = ttap - tref
  let q1[k] = qa
  let k = k + 1
end

* the lock point is the rising zero crossing of q1 against offset, taken round the period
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
  echo "error: q1 has no rising zero crossing over one ring period"
  quit 1
end
set lock = "$&lock"
set center = "$&center"
alterparam c = $center

* a warm-up cycle, then five offsets about the lock point, both codes, three levels
alterparam d0 = 0
let k = 1
while k < 6
  let dk = -30e-12 + 10e-12*k
  alterparam d$&k = $&dk
  let k = k + 1
end
foreach code 0 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  foreach level -0.3 0 0.3
    alterparam lvl = $level
    reset
    tran 9p 155n
    let offset = vector(5)
    let q1 = vector(5)
    let q2 = vector(5)
    let k = 0
    while k < 5
      let edge = k + 2
      meas tran tref when v(ref)=$half rise=$&edge
      let from = tref + $lock - 0.5n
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

    * offsets are printed from this run's own zero crossing of q1
    let mo = mean(offset)
    let mq = mean(q1)
    let slope = mean((offset - mo)*(q1 - mq))/mean((offset - mo)*(offset - mo))
    let zero = mo - mq/slope
    let vc = $half + $level
    let k = 0
    while k < 5
      let ops = (offset[k] - zero)*1e12
      let qq1 = q1[k]
      let qq2 = q2[k]
      echo "pumps: code $code vctrl $&vc offset_ps $&ops q1 $&qq1 q2 $&qq2"
      let k = k + 1
    end
    if $code = 7
      if $level = 0
        meas tran supply avg i(vsupply) from=30n to=155n
        let power = -supply*2*$half*1e3
        echo "power_mw = $&power"
      end
    end
  end
end
.endc
.end
