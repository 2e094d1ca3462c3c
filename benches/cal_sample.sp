* cal_sample: residual offset, preamp delay and off-state current of the calibration sampler

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cal_sample.spice
xdut vdd 0 outp outn isam calen sample latch swap decision cal_sample

.param vdd=1.2
.param vcm=0.40 voff=0 vstep=0 amp=0 on=1 ramp=0 swp=0 tick=159.9n

* supply, flat for the on-state runs and ramped for the off-state run
VVDD vdd 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})

* bias bank stand-in, 8 fingers of 0.625 uA from a long PMOS mirror
VBANK vbank 0 {vdd}
IBANK bref 0 5u
xbd bref bref vbank vbank sg13_lv_pmos w=8u l=2u ng=1 m=1
xbo nbank bref vbank vbank sg13_lv_pmos w=8u l=2u ng=1 m=1
VISAM nbank isam 0

* filter output: its offset, a step between the two samples and a 5 MHz tone rising through zero at 10 ns
VDP dp 0 pwl(0 {vcm+voff/2+vstep/2} 59.9n {vcm+voff/2+vstep/2} 60.1n {vcm+voff/2})
VDN dn 0 pwl(0 {vcm-voff/2-vstep/2} 59.9n {vcm-voff/2-vstep/2} 60.1n {vcm-voff/2})
VTP tp dp sin(0 {amp/2} 5meg 0 0 -18)
VTN tn dn sin(0 {-amp/2} 5meg 0 0 -18)
RSP tp outp 2k
RSN tn outn 2k
COUTP outp 0 1p
COUTN outn 0 1p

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
.nodeset v(xdut.q)=0

* The latch regenerates from a few hundred uV, where a 0.5 ns step decides it wrongly, so
* breakpoints every 50 ps from just before latch falls hold the step down there.
VSTEP tick 0 pwl(0 0 50p 0.1 100p 0) td={tick} r=0
RSTEP tick 0 1k

.control
set num_threads=1

* test levels (V)
let vcm = 0.40
let voff = 0.010
let amp = 0.028
let span = 1e-3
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
meas tran visam find v(isam) at=100n
meas tran vsup find v(vdd) at=100n
meas tran ion avg i(VVDD) from=20n to=100n
set declo = $&dec
set ylo = $&yp
set ylon = $&yn
set visam = $&visam
set vsup = $&vsup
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
  echo cal_sample: the decision does not flip inside the bracket, $declo at the low end and $dechi at the high end
  quit 1
end

* bisection on the step, seven halvings of the bracket
let k = 0
while k < 7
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

* Delay: the tone alone, timed by its crossing at the pins. The stored difference, less the
* bracket runs' zero and over their gain, is the input difference between the instants that
* the sampler really compares, which gives how far they sit before the strobe edges.
alterparam vstep = 0
alterparam amp = $&amp
reset
tran 1n 163.5n
meas tran yp find v(xdut.yp) at=159n
meas tran yn find v(xdut.yn) at=159n
let vpin = v(outp) - v(outn)
meas tran tpin when vpin=$&voff rise=1
meas tran vpeak max vpin from=40n to=90n
set ytone = $&yp
set ytonen = $&yn
set tpin = $&tpin
set vpeak = $&vpeak
destroy all

let sampler_offset_mv = 1000*(lo + hi)/2
let gain = (($ylo - $ylon) - ($yhi - $yhin))/(2*span)
let zero = (($yhi - $yhin) + ($ylo - $ylon))/2
let diff = (zero - ($ytone - $ytonen))/gain
let apin = $vpeak - voff
let ratio = diff/(2*apin)
let sampler_delay_ns = 1e9*(10e-9 - $tpin - atan(ratio/sqrt(1 - ratio*ratio))/(2*pi*5e6))
let sampler_gain = gain
let sampler_off_na = 1e9*(-($ivdd) + $iisam)
let sampler_on_ua = -1e6*($ion)
let sampler_isam_headroom_v = $vsup - $visam
print sampler_offset_mv sampler_delay_ns sampler_gain sampler_off_na sampler_on_ua sampler_isam_headroom_v
.endc
.end
