* cap_bank_step: off-plate levels of one C1-side bank from power-up and after MSB code steps

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cap_unit.spice
.include ../build/netlist/cap_bank.spice

.param vdd=1.2
.param c1side=73.8u
.param edge=200p

* supply ramp over 1 us; the node's common mode follows VCM, 0.708 VDD, through a 5 kohm hold
VVDD VDD 0 pwl(0 0 1u {vdd})
EVCM vcm 0 VDD 0 0.708

* clear as tune_ctrl holds it in reset: high with the supply, released at 1.5 us; the second bank never
* sees it
VCLR clears 0 pwl(0 0 1u {vdd} 1.5u {vdd} {1.5u+edge} 0)
RCLR clears clear 1k

* code 58 through power-up, then 64 at 2 us (MSB up), 63 at 3 us (MSB down) and 64 at 4 us (MSB up)
VB0 b0s 0 pwl(0 0 3u 0 {3u+edge} {vdd} 4u {vdd} {4u+edge} 0)
VB1 b1s 0 pwl(0 0 1u {vdd} 2u {vdd} {2u+edge} 0 3u 0 {3u+edge} {vdd} 4u {vdd} {4u+edge} 0)
VB6 b6s 0 pwl(0 0 2u 0 {2u+edge} {vdd} 3u {vdd} {3u+edge} 0 4u 0 {4u+edge} {vdd})
RB0 b0s code0 1k
RB1 b1s code1 1k
RB2 b0s code2 1k
RB3 b1s code3 1k
RB4 b1s code4 1k
RB5 b1s code5 1k
RB6 b6s code6 1k

* cleared bank and uncleared bank, each on its own node
RTA vcm topa 5k
xa VDD 0 topa clear code0 code1 code2 code3 code4 code5 code6 cap_bank side={c1side} unit_scale=1
RTB vcm topb 5k
xb VDD 0 topb 0 code0 code1 code2 code3 code4 code5 code6 cap_bank side={c1side} unit_scale=1

.control
set num_threads=1
save v(topa) v(topb) v(xa.xu0.plate) v(xa.xu1.plate) v(xa.xu2.plate) v(xa.xu3.plate) v(xa.xu4.plate)
+ v(xa.xu5.plate) v(xa.xu6.plate) v(xb.xu0.plate) v(xb.xu2.plate) v(xb.xu6.plate)
tran 0.5n 5u

* windows: from 600 ns after a step, the first vote, to the next step
let up1 = (time ge 2.6u) & (time le 3u)
let down = (time ge 3.6u) & (time le 4u)
let up2 = (time ge 4.6u) & (time le 5u)
let settled = (time ge 1.8u) & (time le 1.9u)

* largest plate magnitude of the off units in each window, and the most that one moves within a window
let msb_up = 0
let drift = 0
foreach unit 0 1 2 3 4 5
  let plate = v(xa.xu{$unit}.plate)
  let msb_up = max(msb_up, max(vecmax(abs(plate)*up1), vecmax(abs(plate)*up2)))
  let drift = max(drift, vecmax(plate - 10*(1 - up1)) - vecmin(plate + 10*(1 - up1)))
  let drift = max(drift, vecmax(plate - 10*(1 - up2)) - vecmin(plate + 10*(1 - up2)))
end
let plate = v(xa.xu6.plate)
let msb_down = vecmax(abs(plate)*down)
let drift = max(drift, vecmax(plate - 10*(1 - down)) - vecmin(plate + 10*(1 - down)))

* after power-up at code 58, units 0, 2 and 6 are off
let cleared = 0
let uncleared = 0
foreach unit 0 2 6
  let cleared = max(cleared, vecmax(abs(v(xa.xu{$unit}.plate))*settled))
  let uncleared = max(uncleared, vecmax(abs(v(xb.xu{$unit}.plate))*settled))
end

let plate_powerup_mv = cleared*1e3
let plate_msb_up_mv = msb_up*1e3
let plate_msb_down_mv = msb_down*1e3
let plate_drift_mv = drift*1e3
let plate_uncleared_mv = uncleared*1e3
print plate_powerup_mv plate_msb_up_mv plate_msb_down_mv plate_drift_mv plate_uncleared_mv
.endc
.end
