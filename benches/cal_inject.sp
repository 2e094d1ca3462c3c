* cal_inject: injected differential current, common-mode residue, tone skew and off-state current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cal_inject.spice

.param vdd=1.2
.param vcm={0.708*vdd}

VVDD VDD 0 {vdd}
VDDI VDD vddi 0

* ical from four bank fingers, a PMOS mirror as in the bias block
IBANK bankg 0 2.5u
XMB0 bankg bankg VDD VDD sg13_lv_pmos w=7.84u l=5.6u ng=4 m=1
XMB1 bank bankg VDD VDD sg13_lv_pmos w=7.84u l=5.6u ng=4 m=1
VICAL bank ical 0

* tone at CLK / 4 and calen from 0.6 us, 200 ps edges through 1 kohm
VTONE tones 0 pulse(0 {vdd} 0 200p 200p 99.8n 200n)
RTONE tones tone 1k
VCALEN calens 0 pulse(0 {vdd} 0.6u 200p 200p 10u 20u)
RCALEN calens calen 1k

* node X per side: its capacitance, and a 5 kohm hold to VCM for the cells' conductance
VCM vcmn 0 {vcm}
CXP xpl 0 8.75p
RXP xpl vcmn 5k
VSXP xpl xp dc 0 ac 1
CXN xnl 0 8.75p
RXN xnl vcmn 5k
VSXN xnl xn dc 0

xdut vddi 0 xp xn ical tone calen cal_inject

.control
set num_threads=1
let freq = 5e6
let vddval = 0

* off state, static: calen and tone low
op
let vddval = v(VDD)
let idd_off_na = i(VDDI)*1e9
let ical_off_na = i(VICAL)*1e9
let node_off_na = (i(VSXP) + i(VSXN))*1e9
print idd_off_na ical_off_na node_off_na

* drain capacitance left on each node when off
ac lin 1 5meg 5meg
let yxp = i(VSXP)/v(xp)
let off_cap_ff = imag(yxp)/(2*pi*freq)*1e15
let off_loss_ns = real(yxp)*1e9
print off_cap_ff off_loss_ns

tran 20p 2.6u 0 100p
let half = vddval/2

* gates stay low while calen is low
meas tran drivep_off_v max v(xdut.drivep) from=0.1u to=0.55u
meas tran driven_off_v max v(xdut.driven) from=0.1u to=0.55u
meas tran idd_off_avg avg i(VDDI) from=0.2u to=0.6u
let idd_off_dynamic_ua = idd_off_avg*1e6
print idd_off_dynamic_ua

* injected current: per-side fundamental of (ixp - ixn)/2 over eight tone periods
let side = (i(VSXP) - i(VSXN))/2
let side_cos = side*cos(2*pi*freq*time)
let side_sin = side*sin(2*pi*freq*time)
meas tran side_a integ side_cos from=1.0u to=2.6u
meas tran side_b integ side_sin from=1.0u to=2.6u
let inj_fund_ua = sqrt(side_a^2 + side_b^2)*2/1.6u*1e6
meas tran side_high avg side from=1.22u to=1.28u
meas tran side_low avg side from=1.32u to=1.38u
let tail_ua = (side_high - side_low)*1e6
let inj_ratio = inj_fund_ua/tail_ua
let xp_sink_tone_high_ua = side_high*1e6
print tail_ua inj_fund_ua inj_ratio xp_sink_tone_high_ua

* common-mode residue: current the block takes from both nodes together
let both = i(VSXP) + i(VSXN)
meas tran both_avg avg both from=1.0u to=2.6u
let cm_residue_ua = both_avg*1e6
let cm_residue_percent = 100*both_avg/(side_high - side_low)
print cm_residue_ua cm_residue_percent

* skew between the two gate drives, and delay from the tone pin, at a rising and a falling tone edge
meas tran tone_rise when v(tone)=half rise=1 from=1.19u
meas tran p_rise when v(xdut.drivep)=half rise=1 from=1.19u
meas tran n_fall when v(xdut.driven)=half fall=1 from=1.19u
meas tran tone_fall when v(tone)=half fall=1 from=1.29u
meas tran p_fall when v(xdut.drivep)=half fall=1 from=1.29u
meas tran n_rise when v(xdut.driven)=half rise=1 from=1.29u
let skew_ps = (p_rise - n_fall)*1e12
print skew_ps
let skew_ps = (p_fall - n_rise)*1e12
print skew_ps
let tone_delay_ps = ((p_rise + n_fall)/2 - tone_rise)*1e12
print tone_delay_ps
let tone_delay_ps = ((p_fall + n_rise)/2 - tone_fall)*1e12
print tone_delay_ps

* calibration supply, tail node and ical pin headroom
meas tran idd_on avg i(VDDI) from=1.0u to=2.6u
meas tran ical_pin avg v(ical) from=1.0u to=2.6u
meas tran tail_node_min min v(xdut.tail) from=1.0u to=2.6u
let idd_on_ua = idd_on*1e6
let ical_headroom_v = vddval - ical_pin
print idd_on_ua ical_headroom_v tail_node_min
.endc
.end
