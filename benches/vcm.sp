* vcm: source impedance of the VCM pin and its transfer from the supply, in the whole filter

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM biquad

* supply = 1 carries the ac on VDD, supply = 0 pushes 1 A of ac into the pin
.param vdd=1.2 supply=1
VVDD VDD 0 dc {vdd} ac {supply}
IREF VDD IREF 10u
VMODE SMODE 0 0
VINP SINP VCM 0
VINN SINN VCM 0
IPROBE 0 VCM dc 0 ac {1-supply}

.control
set num_threads=1

alterparam supply=1
reset
ac dec 20 100 100meg
let ripple = mag(v(VCM))
meas ac vcm_supply_gain find ripple at=1k
meas ac vcm_supply_gain_1mhz find ripple at=1meg

alterparam supply=0
reset
ac dec 20 100 100meg
let impedance = mag(v(VCM))
meas ac vcm_impedance_ohm find impedance at=1k
let vcm_impedance_kohm = vcm_impedance_ohm/1000
let corner_level = vcm_impedance_ohm/sqrt(2)
meas ac vcm_corner_hz when impedance=corner_level fall=1
let vcm_corner_mhz = vcm_corner_hz/1e6
print vcm_impedance_kohm vcm_corner_mhz
.endc
.end
