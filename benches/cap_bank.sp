* cap_bank: capacitance, steps, loss and switch Ron C of a C1-side and a C2-side bank at 5 MHz over every code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cap_unit.spice
.include ../build/netlist/cap_bank.spice

.param vdd=1.2 vcm=0.85
* the MIM sides of the filter's netlist, and the C2 bank's scale, C_nom of Y over C_nom of X
.param c1side=73.8u c2side=53.4u c2scale=0.586

VVDD VDD 0 {vdd}

* code bits, tied to a rail through each unit's own gate; clear low, so the code alone sets the switches
VCLR clear 0 0
VB0 code0 0 0
VB1 code1 0 0
VB2 code2 0 0
VB3 code3 0 0
VB4 code4 0 0
VB5 code5 0 0
VB6 code6 0 0

* one bank per node, the top held at VCM with the ac probe
VC1 top1 0 dc {vcm} ac 1
xc1 VDD 0 top1 clear code0 code1 code2 code3 code4 code5 code6 cap_bank side={c1side} unit_scale=1
VC2 top2 0 dc {vcm} ac 1
xc2 VDD 0 top2 clear code0 code1 code2 code3 code4 code5 code6 cap_bank side={c2side} unit_scale={c2scale}

* the MIM caps that the banks replace, for the reset-code check
VR1 ref1 0 dc {vcm} ac 1
xr1 ref1 0 cap_cmim w={c1side} l={c1side} m=1
VR2 ref2 0 dc {vcm} ac 1
xr2 ref2 0 cap_cmim w={c2side} l={c2side} m=1

.control
set num_threads=1
let freq = 5e6
let omega = 2*pi*freq
let c1 = vector(128)
let c2 = vector(128)
let g1 = vector(128)
let g2 = vector(128)
let ron_c1 = vector(7)
let ron_c2 = vector(7)
let code = 0
let checked = 0
let rest = 0
let bit = 0
let level = 0
let cref1 = 0
let cref2 = 0
let vddval = 0
* cell, wire and route load that each node side carries outside its bank, X and Y
let load1 = 0.5e-12
let load2 = 0.8e-12

* plate levels and supply current, all units off
op
let vddval = v(VDD)
let plate_low_v = v(xc1.xu0.plate)
let plate_high_v = v(xc1.xu0.plate)
foreach unit 0 1 2 3 4 5 6
  let plate_low_v = min(plate_low_v, min(v(xc1.xu{$unit}.plate), v(xc2.xu{$unit}.plate)))
  let plate_high_v = max(plate_high_v, max(v(xc1.xu{$unit}.plate), v(xc2.xu{$unit}.plate)))
end

let idd_code0_ua = -i(VVDD)*1e6
print plate_low_v plate_high_v idd_code0_ua

* every code, bit k tied to vdd when set
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = vddval*(rest - 2*floor(rest/2))
    alter VB$&bit dc = level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  ac lin 1 $&freq $&freq
  let y1 = -i(VC1)
  let y2 = -i(VC2)
  let c1[code] = imag(y1)/omega
  let c2[code] = imag(y2)/omega
  let g1[code] = real(y1)
  let g2[code] = real(y2)
  if code eq 58
    let cref1 = imag(-i(VR1))/omega
    let cref2 = imag(-i(VR2))/omega
  end
  if code eq 127
    foreach unit 0 1 2 3 4 5 6
      let ron_c1[$unit] = imag(v(xc1.xu{$unit}.plate))/omega*1e9
      let ron_c2[$unit] = imag(v(xc2.xu{$unit}.plate))/omega*1e9
    end
  end
  destroy
  let checked = checked + 1
  let code = code + 1
end
echo codes_checked = $&checked

* all units on
op
let idd_code127_ua = -i(VVDD)*1e6
print idd_code127_ua

* every unit closed by clear, the code low
foreach bit 0 1 2 3 4 5 6
  alter VB$bit dc = 0
end
alter VCLR dc = vddval
op
let idd_clear_ua = -i(VVDD)*1e6
print idd_clear_ua

* capacitance, range as a fraction of C_nom, reset-code error
let lsb1 = (c1[127] - c1[0])/127
let lsb2 = (c2[127] - c2[0])/127
let c1_code0_pf = c1[0]*1e12
let c1_code58_pf = c1[58]*1e12
let c1_code127_pf = c1[127]*1e12
let c1_lsb_ff = lsb1*1e15
let c2_code0_pf = c2[0]*1e12
let c2_code58_pf = c2[58]*1e12
let c2_code127_pf = c2[127]*1e12
let c2_lsb_ff = lsb2*1e15
let c1_code58_error_lsb = (c1[58] - cref1)/lsb1
let c2_code58_error_lsb = (c2[58] - cref2)/lsb2
let c1_range_low = (c1[0] + load1)/(cref1 + load1)
let c1_range_high = (c1[127] + load1)/(cref1 + load1)
let c1_lsb_percent = 100*lsb1/(cref1 + load1)
let c2_range_low = (c2[0] + load2)/(cref2 + load2)
let c2_range_high = (c2[127] + load2)/(cref2 + load2)
let c2_lsb_percent = 100*lsb2/(cref2 + load2)
print c1_code0_pf c1_code58_pf c1_code127_pf c1_lsb_ff c1_code58_error_lsb c1_range_low c1_range_high c1_lsb_percent
print c2_code0_pf c2_code58_pf c2_code127_pf c2_lsb_ff c2_code58_error_lsb c2_range_low c2_range_high c2_lsb_percent

* the C2 bank against the C1 bank, so Q holds over the code
let ratio = (c2 + load2)/(c1 + load1)
let ratio_span_percent = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
print ratio_span_percent

* steps in LSB, each bank against its own LSB; printed once per bank
let steps1 = (c1[1,127] - c1[0,126])/lsb1
let steps2 = (c2[1,127] - c2[0,126])/lsb2
let step_max_lsb = vecmax(steps1)
let step_min_lsb = vecmin(steps1)
print step_max_lsb step_min_lsb
let step_max_lsb = vecmax(steps2)
let step_min_lsb = vecmin(steps2)
print step_max_lsb step_min_lsb

* loss conductance at 5 MHz: all units off, the worst code, and its spread over the code
let c1_loss_off_us = g1[0]*1e6
let c1_loss_max_us = vecmax(g1)*1e6
let c1_loss_span_us = (vecmax(g1) - vecmin(g1))*1e6
let c2_loss_off_us = g2[0]*1e6
let c2_loss_max_us = vecmax(g2)*1e6
let c2_loss_span_us = (vecmax(g2) - vecmin(g2))*1e6
print c1_loss_off_us c1_loss_max_us c1_loss_span_us c2_loss_off_us c2_loss_max_us c2_loss_span_us

* Ron C of each unit from its closed plate at code 127: the plate carries j omega Ron C of the top's 1 V, and
* the off units' leakage, which the loss above includes, stays out of it
print ron_c1 ron_c2
let ron_c_ns = vecmax(ron_c1)
print ron_c_ns
let ron_c_ns = vecmax(ron_c2)
print ron_c_ns

* the code curve of both banks
set width=120
print c1 g1 c2 g2 > cap_bank_code.txt
.endc
.end
