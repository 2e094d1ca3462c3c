* gigue-biquad top levels: biquad_core with every CMFB loop open at its cmfb/pgate pair, biquad_cal with the
* loops closed and the tuning loop's pins brought out, and biquad, the untrimmed filter at the reset code

* the phase detector's level above its leaves
.include detector.spice

* integrating cap sides at the reset code, global so that the model filter uses the same: C1 = 2 C2 for
* Q = 0.707, C1 trimmed so that mean -+ 3 sigma of the untrimmed cutoff at slow_hot and fast_cold leave
* equal margins to the window, wire and device loads counted
.param c1side=73.8u c2side=53.4u

* The C2 banks' units are C_nom of Y over C_nom of X of the C1 units, so C2/C1, Q and the lock point hold
* over the code (Y carries 0.3 pF more route and gate load than half of X's share would give).
.param c2units=0.586

* estimated route load: 10 fF a net and 2 fF per um of expected route
.subckt wire_load a vss route=50
XC a vss cparasitic c={10f + 2f*route}
.ends wire_load

.subckt biquad_core VDD VSS INP INN OUTP OUTN IREF MODE VCM
+ cmfb1 pgate1 cmfb2 pgate2 cmfb3 pgate3 cmfb4 pgate4
+ code5 code4 code3 code2 code1 code0 calen tone sample latch swap decision

* bias, mode buffers (held narrow while calen is high) and VCM
xbias VDD VSS IREF MODE mode_buf moden_buf VCM itail1 itail2 itail3 itail4 isf calen ical isam bias

* node X integrates Gm1 Vin - Gm2 Vy; Gm2 has its inputs crossed
xgm1 VDD VSS INP INN xp xn VCM itail1 mode_buf moden_buf cmfb1 pgate1 gm_cell
xgm2 VDD VSS yn yp xp xn VCM itail2 mode_buf moden_buf cmfb2 pgate2 gm_cell

* node Y integrates Gm3 Vx - Gm4 Vy; Gm4 is diode-connected, a positive conductance
xgm3 VDD VSS xp xn yp yn VCM itail3 mode_buf moden_buf cmfb3 pgate3 gm_cell
xgm4 VDD VSS yn yp yp yn VCM itail4 mode_buf moden_buf cmfb4 pgate4 gm_cell

* integrating caps, one grounded bank per side, all on one code
xc1p VDD VSS xp code0 code1 code2 code3 code4 code5 cap_bank side={c1side} unit_scale=1
xc1n VDD VSS xn code0 code1 code2 code3 code4 code5 cap_bank side={c1side} unit_scale=1
xc2p VDD VSS yp code0 code1 code2 code3 code4 code5 cap_bank side={c2side} unit_scale={c2units}
xc2n VDD VSS yn code0 code1 code2 code3 code4 code5 cap_bank side={c2side} unit_scale={c2units}

* calibration tone into node X, taken from xn while the tone is high, so that the output's sample at a
* quarter period after the tone's rise exceeds the one at three quarters when the filter is too fast
xinj VDD VSS xn xp ical tone calen cal_inject

* phase detector on a replica of the output follower: samples at a quarter and three quarters of the tone's
* period
xfol VDD VSS yp yn repp repn isf calen cal_follower
xdet VDD VSS repp repn isam calen sample latch swap decision detector

xbuf VDD VSS yp yn OUTP OUTN isf sf_buf

* estimated wire loads; the integrating nodes run round their MIM caps, and yp and yn also cross
* gm_cell, whose p-side pins sit on its left edge and n-side pins on its right (Gm2 and Gm4 take them crossed)
xwxp xp VSS wire_load route=150
xwxn xn VSS wire_load route=150
xwyp yp VSS wire_load route=300
xwyn yn VSS wire_load route=300
xwinp INP VSS wire_load route=50
xwinn INN VSS wire_load route=50
xwoutp OUTP VSS wire_load route=50
xwoutn OUTN VSS wire_load route=50
xwrepp repp VSS wire_load route=50
xwrepn repn VSS wire_load route=50
xwvcm VCM VSS wire_load route=250
xwmode mode_buf VSS wire_load route=250
xwmoden moden_buf VSS wire_load route=250
xwt1 itail1 VSS wire_load route=100
xwt2 itail2 VSS wire_load route=100
xwt3 itail3 VSS wire_load route=100
xwt4 itail4 VSS wire_load route=100
xwsf isf VSS wire_load route=100
* the cmfb-to-pgate join: the cmfb columns stand 56 um from the pgate pin in the drawn cell
xwp1 pgate1 VSS wire_load route=60
xwp2 pgate2 VSS wire_load route=60
xwp3 pgate3 VSS wire_load route=60
xwp4 pgate4 VSS wire_load route=60
xwiref IREF VSS wire_load route=100

* the code runs to the four banks, the calibration controls to their blocks
xwc0 code0 VSS wire_load route=300
xwc1 code1 VSS wire_load route=300
xwc2 code2 VSS wire_load route=300
xwc3 code3 VSS wire_load route=300
xwc4 code4 VSS wire_load route=300
xwc5 code5 VSS wire_load route=300
xwcalen calen VSS wire_load route=300
xwtone tone VSS wire_load route=100
xwical ical VSS wire_load route=150
xwsample sample VSS wire_load route=100
xwlatch latch VSS wire_load route=100
xwswap swap VSS wire_load route=100
xwdecision decision VSS wire_load route=100
xwisam isam VSS wire_load route=150
.ends biquad_core

.subckt biquad_cal VDD VSS INP INN OUTP OUTN IREF MODE VCM
+ code5 code4 code3 code2 code1 code0 calen tone sample latch swap decision
xcore VDD VSS INP INN OUTP OUTN IREF MODE VCM cmfb1 cmfb1 cmfb2 cmfb2 cmfb3 cmfb3 cmfb4 cmfb4
+ code5 code4 code3 code2 code1 code0 calen tone sample latch swap decision biquad_core
.ends biquad_cal

* The untrimmed filter: the reset code 29 (011101) and the calibration idle, tied at the blocks' own input
* inverters, as tune_ctrl holds them in reset
.subckt biquad VDD VSS INP INN OUTP OUTN IREF MODE VCM
xcal VDD VSS INP INN OUTP OUTN IREF MODE VCM VSS VDD VDD VDD VSS VDD VSS VSS VSS VSS VSS decision biquad_cal
.ends biquad
