* cal_follower: the replica's phase and gain at the tone against the output follower's at 1 pF, and its off current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/sf_buf.spice
.include ../build/netlist/cal_follower.spice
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
.include ../netlist/biquad.spice

.param vdd=1.2 on=1

* node Y at the filter's common mode, 0.708 VDD, with a differential tone
VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}
VY ycm 0 {0.708*vdd}
VIN yd 0 dc 0 ac 1
EYP yp ycm yd 0 0.5
EYN yn ycm yd 0 -0.5

* the bias block's sink diode current, and the detector's bank fingers
ISF vdd isf 10u
ISAM vdd isam 5u

* output follower into the next stage's 1 pF and the route to the pins
xbuf vdd 0 yp yn outp outn isf sf_buf
COUTP outp 0 1p
COUTN outn 0 1p
xwoutp outp 0 wire_load route=50
xwoutn outn 0 wire_load route=50

* replica, on its own supply to read its current, into the detector and the route between them
VCAL calen 0 {on*vdd}
xfol vddf 0 yp yn repp repn isf calen cal_follower
xwrepp repp 0 wire_load route=50
xwrepn repn 0 wire_load route=50
VSAM sample 0 {on*vdd}
xdet vdd 0 repp repn isam calen sample 0 0 decision detector
.nodeset v(xdet.xlat.q)=0

.control
set num_threads=1

* off: calen low, the replica's own supply current and the sink gates
alterparam on = 0
reset
op
let replica_off_na = -1e9*i(VDDF)
let gate_off_mv = 1000*v(xfol.gate)
print replica_off_na gate_off_mv
destroy all
alterparam on = 1
reset
op
let replica_cm_error_mv = 1000*(v(repp) + v(repn) - v(outp) - v(outn))/2
let replica_on_ua = -1e6*i(VDDF)
let follower_cm_v = (v(outp) + v(outn))/2
print replica_cm_error_mv replica_on_ua follower_cm_v
destroy all

* the tone's phase and gain
ac lin 1 5meg 5meg
let hf = v(outp) - v(outn)
let hr = v(repp) - v(repn)
let follower_phase_deg = 180/pi*cph(hf)
let replica_phase_deg = 180/pi*cph(hr)
let replica_phase_error_deg = replica_phase_deg - follower_phase_deg
let gain_ratio = mag(hr)/mag(hf)
print follower_phase_deg replica_phase_deg replica_phase_error_deg gain_ratio
destroy all

* -3 dB frequencies, each against its own gain at 100 kHz
ac dec 40 100k 10g
let gf = mag(v(outp) - v(outn))/mag(v(outp)[0] - v(outn)[0])
let gr = mag(v(repp) - v(repn))/mag(v(repp)[0] - v(repn)[0])
meas ac fpole when gf=0.7071 fall=1
meas ac rpole when gr=0.7071 fall=1
let follower_pole_mhz = fpole/1e6
let replica_pole_mhz = rpole/1e6
print follower_pole_mhz replica_pole_mhz
.endc
.end
