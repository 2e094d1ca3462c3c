* function: two tones through the whole filter from power-up, narrow, then wide, then narrow again

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM biquad

* 1 MHz and 25 MHz, 10 mV peak each per side; MODE rises at 17 us and falls at 28.5 us with 2 ns edges
.param vdd=1.2
VVDD VDD 0 pwl(0 0 1u {vdd})
IREF VDD IREF 10u
VMODE SMODE 0 pwl(0 0 17u 0 17.002u {vdd} 28.5u {vdd} 28.502u 0)
VINP SINP TONEP 0 sin(0 0.01 1meg)
VTP TONEP VCM 0 sin(0 0.01 25meg)
VINN SINN TONEN 0 sin(0 -0.01 1meg)
VTN TONEN VCM 0 sin(0 -0.01 25meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 30.5u 0 2n
let ind = v(INP)-v(INN)
let outd = v(OUTP)-v(OUTN)
let outcm = (v(OUTP)+v(OUTN))/2
wrdata function.txt ind outd outcm
.endc
.end
