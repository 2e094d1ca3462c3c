* ac: differential transfer function and -3 dB frequency, both modes

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM biquad

.param vdd=1.2 wide=0
VVDD VDD 0 {vdd}
IREF VDD IREF 10u
VMODE SMODE 0 {wide*vdd}
VINP SINP VCM dc 0 ac 0.5
VINN SINN VCM dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* narrow mode
alterparam wide=0
reset
ac dec 100 10k 100meg
let gain_db = db(v(OUTP)-v(OUTN))
meas ac dc_gain_narrow_db find gain_db at=10k
let edge = dc_gain_narrow_db - 3
meas ac cutoff_narrow_hz when gain_db=edge fall=1
let cutoff_narrow_mhz = cutoff_narrow_hz/1e6
print cutoff_narrow_mhz
wrdata ac_narrow.txt gain_db

* wide mode
alterparam wide=1
reset
ac dec 100 10k 100meg
let gain_db = db(v(OUTP)-v(OUTN))
meas ac dc_gain_wide_db find gain_db at=10k
let edge = dc_gain_wide_db - 3
meas ac cutoff_wide_hz when gain_db=edge fall=1
let cutoff_wide_mhz = cutoff_wide_hz/1e6
print cutoff_wide_mhz
wrdata ac_wide.txt gain_db
.endc
.end
