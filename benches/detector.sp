* detector: residual offset, skew between the two sampling instants and off-state current of the phase detector

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/det_bias.spice
.include ../build/netlist/det_preamp.spice
.include ../build/netlist/det_sample.spice
.include ../build/netlist/det_cross.spice
.include ../build/netlist/det_gain.spice
.include ../build/netlist/det_store.spice
.include ../build/netlist/det_latch.spice
.include ../build/netlist/det_inv.spice
.include ../build/netlist/det_delay.spice
.include ../build/netlist/det_lag.spice
.include ../build/netlist/det_nor2.spice
.include ../build/netlist/det_nand3.spice
.include ../build/netlist/det_oai21.spice
.include ../netlist/detector.spice
xdut vdd 0 inp inn isam calen sample latch swap decision detector

.param vdd=1.2
.param vcm=0.40 voff=0 vstep=0 on=1 ramp=0 swp=0 tick=159.9n
.param rsrc=2k csrc=0.935p ta=0 tb=0 dv=0 half=0.5n

* supply, flat for the on-state runs and ramped for the off-state run
VVDD vdd 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})

* bias bank stand-in, 8 fingers of 0.625 uA from a long PMOS mirror
VBANK vbank 0 {vdd}
IBANK bref 0 5u
xbd bref bref vbank vbank sg13_lv_pmos w=8u l=2u ng=1 m=1
xbo nbank bref vbank vbank sg13_lv_pmos w=8u l=2u ng=1 m=1
VISAM nbank isam 0

* replica follower's output, 2 kohm into its MIM and route: its offset, a step between the two samples,
* and for the skew runs a ramp of dv across one sampling instant (2 half wide, centred on ta or tb)
VDP dp 0 pwl(0 {vcm+voff/2+vstep/2} 59.9n {vcm+voff/2+vstep/2} 60.1n {vcm+voff/2})
VDN dn 0 pwl(0 {vcm-voff/2-vstep/2} 59.9n {vcm-voff/2-vstep/2} 60.1n {vcm-voff/2})
VRA ra dp pwl(0 0 {ta-half} 0 {ta+half} {dv/2} {tb-half} {dv/2} {tb+half} {dv})
VRB rb dn pwl(0 0 {ta-half} 0 {ta+half} {-dv/2} {tb-half} {-dv/2} {tb+half} {-dv})
RSP ra inp {rsrc}
RSN rb inn {rsrc}
CINP inp 0 {csrc}
CINN inn 0 {csrc}

* strobes at CLK/4: the first sample falls at 10 ns, latch rises at 110 ns and falls at 160 ns
VCAL scal 0 {on*vdd}
VSAM ssam 0 pulse({on*vdd} 0 9.9n 200p 200p 149.8n 200n)
VLAT slat 0 pulse(0 {on*vdd} 109.9n 200p 200p 49.8n 200n)
VSWP sswp 0 {on*swp*vdd}
RCAL scal calen 1k
RSAM ssam sample 1k
RLAT slat latch 1k
RSWP sswp swap 1k

* The set-reset latch is bistable at the operating point; start it holding a low decision.
.nodeset v(xdut.xlat.q)=0

* The latch regenerates from a few hundred uV, where a 0.5 ns step decides it wrongly, so
* breakpoints every 50 ps from just before latch falls hold the step down there.
VSTEP tick 0 pwl(0 0 50p 0.1 100p 0) td={tick} r=0
RSTEP tick 0 1k

.control
set num_threads=1

* test levels (V)
let vcm = 0.40
let voff = 0.010
let span = 1e-3
let dv = 2e-3
alterparam vcm = $&vcm
alterparam voff = $&voff

* off state: supply ramped with calen and the strobes low
alterparam on = 0
alterparam ramp = 1
alterparam tick = 1
reset
tran 2n 600n
meas tran ivdd avg i(VVDD) from=500n to=600n
meas tran iisam avg i(VISAM) from=500n to=600n
set ivdd = $&ivdd
set iisam = $&iisam
destroy all
alterparam on = 1
alterparam ramp = 0
alterparam tick = 159.9n

* bracket ends, with the stored second-stage difference just before the latch fires
let lo = -span
let hi = span
alterparam vstep = $&lo
reset
tran 1n 163.5n
meas tran dec find v(decision) at=163n
meas tran yp find v(xdut.yp) at=159n
meas tran yn find v(xdut.yn) at=159n
meas tran ion avg i(VVDD) from=20n to=100n
set declo = $&dec
set ylo = $&yp
set ylon = $&yn
set ion = $&ion
destroy all
alterparam vstep = $&hi
reset
tran 1n 163.5n
meas tran dec find v(decision) at=163n
meas tran yp find v(xdut.yp) at=159n
meas tran yn find v(xdut.yn) at=159n
set dechi = $&dec
set yhi = $&yp
set yhin = $&yn
destroy all
let declo = $declo
let dechi = $dechi
if (declo > 0.6) | (dechi < 0.6)
  echo detector: the decision does not flip inside the bracket, $declo at the low end and $dechi at the high end
  quit 1
end

* bisection on the step, nine halvings of the bracket
let k = 0
while k < 9
  let mid = (lo + hi)/2
  alterparam vstep = $&mid
  reset
  tran 1n 163.5n
  meas tran dec find v(decision) at=163n
  set dmid = $&dec
  destroy all
  let dmid = $dmid
  if dmid > 0.6
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end

* Sampling instants: a ramp of dv across one strobe edge at a time, from a stiff source. The stored
* difference over the gain places the instant inside the ramp; the strobes' own crossings of vdd/2 at
* the pins are the reference.
let gain = (($ylo - $ylon) - ($yhi - $yhin))/(2*span)
let zero = (($yhi - $yhin) + ($ylo - $ylon))/2
alterparam vstep = 0
alterparam rsrc = 1
alterparam dv = $&dv
alterparam ta = 10n
alterparam tb = 1
reset
tran 1n 163.5n
meas tran yp find v(xdut.yp) at=159n
meas tran yn find v(xdut.yn) at=159n
meas tran tsam when v(sample)=0.6 fall=1
set ya = $&yp
set yan = $&yn
set tsam = $&tsam
destroy all
alterparam ta = -1
alterparam tb = 110n
reset
tran 1n 163.5n
meas tran yp find v(xdut.yp) at=159n
meas tran yn find v(xdut.yn) at=159n
meas tran tlat when v(latch)=0.6 rise=1
set yb = $&yp
set ybn = $&yn
set tlat = $&tlat
destroy all

* In the first run the input before the first instant counts against the end value dv: D = dv - v(tA).
* In the second, D = v(tB).
let da = ((($ya - $yan) - zero)/gain)
let db = ((($yb - $ybn) - zero)/gain)
let fa = 1 - da/dv
let fb = db/dv
if (fa < 0.02) | (fa > 0.98) | (fb < 0.02) | (fb > 0.98)
  echo detector: a sampling instant falls outside its ramp, at $&fa and $&fb of it
  quit 1
end
let tinst_a = 10n - 0.5n + fa*1n
let tinst_b = 110n - 0.5n + fb*1n
let detector_offset_mv = 1000*(lo + hi)/2
let detector_gain = gain
let detector_first_ps = 1e12*(tinst_a - $tsam)
let detector_second_ps = 1e12*(tinst_b - $tlat)
let detector_skew_ps = detector_second_ps - detector_first_ps
let detector_off_na = 1e9*(-($ivdd) + $iisam)
let detector_on_ua = -1e6*($ion)
print detector_offset_mv detector_gain detector_first_ps detector_second_ps detector_skew_ps detector_off_na detector_on_ua
.endc
.end
