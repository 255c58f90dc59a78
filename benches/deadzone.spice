pfd_dz: dead zones from the outer and the inner state, and the activity flag over a scripted sequence

vsupply vdd 0 {vdd}

* reference at 40 MHz, first rising edge at 5 ns
vref refsrc 0 pulse(0 {vdd} 5n 60p 60p 12.44n 25n)
xref_a refsrc 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2
xref_b ref_b 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

* divided clock, one pulse for each cycle, placed by the control block
vdiv0 divsrc div1 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv1 div1 div2 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv2 div2 div3 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv3 div3 div4 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv4 div4 div5 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv5 div5 div6 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv6 div6 div7 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv7 div7 div8 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv8 div8 div9 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv9 div9 div10 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv10 div10 div11 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv11 div11 div12 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv12 div12 div13 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
vdiv13 div13 0 pulse(0 {vdd} 1u 60p 60p 12.44n 2u)
xdiv_a divsrc 0 0 vdd vdd div_b sky130_fd_sc_hd__inv_2
xdiv_b div_b 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

* enable released at 1 ns
venable ensrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xenable ensrc 0 0 vdd vdd hlp_en sky130_fd_sc_hd__inv_1

xdut ref div hlp_en up dn up_near dn_near hlp_act vdd 0 pfd_dz

* helper pump switches, sspd and logic inputs
xup_n up_load up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_p up_load up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_n dn_load dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_p dn_load dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspd_n sspd_load hlp_act 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsspd_p sspd_load hlp_act vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_n logic_load hlp_act 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlogic_p logic_load hlp_act vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set noaskquit
op
let supply = v(vdd)
set supply = "$&supply"
destroy all
setplot const
let half = $supply/2
let first = 5e-9
let period = 25e-9
let minimum_width = 20e-12

* zone searches
* case 0 inner up, 1 inner dn, 2 outer up, 3 outer dn
* inner: one cycle with ref 3 ns ahead, then the trial edge a period later
* outer: the trial edge is the first after reset
* a pulse counts when it stays above half the supply for 20 ps
let zones = vector(4)
let misses = 0
let case = 0
while case < 4
  let inner = case lt 2
  let sign = 1 - 2*(case - 2*floor(case/2))
  let trials = 3
  if case = 0
    let bottom = 0.25e-9
    let top = 0.75e-9
    let trials = 6
  end
  if case = 2
    let trials = 6
  end
  if (case = 1) | (case = 3)
    let bottom = zones[case - 1] - 30e-12
    let top = zones[case - 1] + 30e-12
  end
  let pulses = 0
  let blanks = 0
  let trial = 0
  while trial < trials
    if (case = 2) & (trial = 0)
      let error = 3.2e-9
    else
      let error = (bottom + top)/2
    end
    if inner
      let edge0 = first + 3e-9
      let edge1 = first + period + sign*error
      let stop = first + period + error + 3e-9
      let start = first + period - 5e-9
    else
      let edge0 = first + sign*error
      let edge1 = 1e-6
      let stop = first + error + 3e-9
      let start = 1.5e-9
    end
    alter @vdiv0[pulse] = [ 0 $supply $&edge0 60p 60p 12.44n 2u ]
    alter @vdiv1[pulse] = [ 0 $supply $&edge1 60p 60p 12.44n 2u ]
    tran 1p $&stop 0 20p
    if sign > 0
      linearize v(up)
      let high = v(up) gt half
    else
      linearize v(dn)
      let high = v(dn) gt half
    end
    let width = mean(high*(time ge start))*length(high)*1e-12
    set width = "$&width"
    destroy all
    setplot const
    let width = $width
    if (case = 2) & (trial = 0)
      let bottom = error - width
      let top = error - width + 320e-12
    else
      if width ge minimum_width
        let top = error
        let pulses = pulses + 1
      else
        let bottom = error
        let blanks = blanks + 1
      end
    end
    let trial = trial + 1
  end
  let zones[case] = top
  if (pulses = 0) | (blanks = 0)
    let misses = misses + 1
  end
  let case = case + 1
end

* activity flag over a scripted sequence
* ref leads by 3 ns, then twice by 1 ns (inner), none, 1 ns again (outer, so no pulse), none,
* div leads by 4 ns (dn pulse across the ref edge), then by 0.8 ns, none,
* one missing div edge (up held over two cycles), then none
alter @vdiv0[pulse] = [ 0 $supply 5n 60p 60p 12.44n 2u ]
alter @vdiv1[pulse] = [ 0 $supply 33n 60p 60p 12.44n 2u ]
alter @vdiv2[pulse] = [ 0 $supply 56n 60p 60p 12.44n 2u ]
alter @vdiv3[pulse] = [ 0 $supply 81n 60p 60p 12.44n 2u ]
alter @vdiv4[pulse] = [ 0 $supply 105n 60p 60p 12.44n 2u ]
alter @vdiv5[pulse] = [ 0 $supply 131n 60p 60p 12.44n 2u ]
alter @vdiv6[pulse] = [ 0 $supply 155n 60p 60p 12.44n 2u ]
alter @vdiv7[pulse] = [ 0 $supply 176n 60p 60p 12.44n 2u ]
alter @vdiv8[pulse] = [ 0 $supply 204.2n 60p 60p 12.44n 2u ]
alter @vdiv9[pulse] = [ 0 $supply 230n 60p 60p 12.44n 2u ]
alter @vdiv10[pulse] = [ 0 $supply 1u 60p 60p 12.44n 2u ]
alter @vdiv11[pulse] = [ 0 $supply 280.5n 60p 60p 12.44n 2u ]
alter @vdiv12[pulse] = [ 0 $supply 305n 60p 60p 12.44n 2u ]
alter @vdiv13[pulse] = [ 0 $supply 330n 60p 60p 12.44n 2u ]
let cycles = 13
let stop = first + cycles*period + 12.5e-9
tran 10p $&stop 0 100p
linearize v(ref) v(up) v(dn) v(hlp_act)
let ref_high = (v(ref) gt half)*(time lt first + 1e-9)
let delay = 1e-9 - mean(ref_high)*length(ref_high)*10e-12
* flag read 2 ns and 12 ns after each ref edge, against any pulse in the cycle before
let hlp_act_errors = 0
let cycle = 0
while cycle < cycles
  let t0 = first + delay + cycle*period
  let t1 = t0 + period
  let window = (time ge t0)*(time lt t1)
  let active = vecmax((v(up) gt half)*window) | vecmax((v(dn) gt half)*window)
  let early = vecmax((v(hlp_act) gt half)*(time ge t1 + 2e-9)*(time lt t1 + 2.1e-9))
  let late = vecmax((v(hlp_act) gt half)*(time ge t1 + 12e-9)*(time lt t1 + 12.1e-9))
  if (early ne active) | (late ne active)
    let hlp_act_errors = hlp_act_errors + 1
  end
  let cycle = cycle + 1
end
print hlp_act_errors
setplot const

let inner_up_ns = zones[0]*1e9
let inner_dn_ns = zones[1]*1e9
let outer_up_ns = zones[2]*1e9
let outer_dn_ns = zones[3]*1e9
let inner_dz_ns = max(inner_up_ns, inner_dn_ns)
let outer_dz_ns = max(outer_up_ns, outer_dn_ns)
let inner_min_ns = min(inner_up_ns, inner_dn_ns)
let zone_gap_ns = min(outer_up_ns, outer_dn_ns) - inner_dz_ns
let zone_search_misses = misses
print inner_up_ns inner_dn_ns outer_up_ns outer_dn_ns
print inner_dz_ns inner_min_ns outer_dz_ns zone_gap_ns zone_search_misses
.endc

.end
