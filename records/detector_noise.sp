* detector_noise: noise of one sample and of one vote, from the replica follower through the preamp onto the
* sampling capacitors, referred to the replica's output

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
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

.param vdd=1.2

* node Y at the filter's common mode; the sink diode fed as the bias block feeds it
VDD vdd 0 {vdd}
VY ycm 0 {0.708*vdd}
VIN yd 0 dc 0 ac 1
EYP yp ycm yd 0 0.5
EYN yn ycm yd 0 -0.5
ISF vdd isf 10u
XMSD isf isf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ISAM vdd isam 5u

* the replica into the first detector, and its DC level alone, through noiseless 1 Hz low-pass filters,
* into the second
xfol vdd 0 yp yn repp repn isf vdd cal_follower
xwrepp repp 0 wire_load route=50
xwrepn repn 0 wire_load route=50
xdet vdd 0 repp repn isam vdd vdd 0 0 decision detector
RLP repp lp 100meg noisy=0
RLN repn ln 100meg noisy=0
CLP lp 0 1.6n
CLN ln 0 1.6n
ECP cp 0 lp 0 1
ECN cn 0 ln 0 1
ISAM2 vdd isam2 5u
xdet2 vdd 0 cp cn isam2 vdd vdd 0 0 decision2 detector

* What the first sample stores: the difference of the top and bottom plates of pair xa, taken while every
* reset and track switch is closed, as just before the first sampling instant; the second sample is alike.
ESA1 sa1 0 xdet.xap xdet.xan 1
ESA sa sa1 xdet.xsam.tn xdet.xsam.tp 1
ESB1 sb1 0 xdet2.xap xdet2.xan 1
ESB sb sb1 xdet2.xsam.tn xdet2.xsam.tp 1
ERA ra 0 repp repn 1
.nodeset v(xdet.xlat.q)=0 v(xdet2.xlat.q)=0

.control
set num_threads=1
op

* gain from the replica's output to the stored difference, at 1 MHz
ac lin 1 1meg 1meg
let detector_gain = mag(v(sa))/mag(v(ra))
let replica_gain = mag(v(ra))
print detector_gain replica_gain
set again = $&detector_gain
destroy all

* one sample: the replica and the detector, then the detector alone
noise v(sa) VIN dec 20 1k 100g
setplot noise2
let whole_uv = 1e6*onoise_total/$again
set whole = $&whole_uv
destroy all
noise v(sb) VIN dec 20 1k 100g
setplot noise2
let detector_sample_uv = 1e6*onoise_total/$again
let whole_uv = $whole
let replica_sample_uv = sqrt(whole_uv^2 - detector_sample_uv^2)

* one vote compares two samples 100 ns apart, whose noise is independent; 0.8 mV of D per 1 % of frequency
let detector_vote_uv = sqrt(2)*detector_sample_uv
let replica_vote_uv = sqrt(2)*replica_sample_uv
let vote_uv = sqrt(2)*whole_uv
let detector_vote_pct = detector_vote_uv/800
let replica_vote_pct = replica_vote_uv/800
let vote_pct = vote_uv/800
print detector_sample_uv replica_sample_uv detector_vote_uv replica_vote_uv vote_uv detector_vote_pct replica_vote_pct vote_pct
.endc
.end
