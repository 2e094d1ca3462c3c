* startup: settling after a supply ramp, both modes, no input signal

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM biquad

.param vdd=1.2 wide=0
VVDD VDD 0 pwl(0 0 1u {vdd})
IREF VDD IREF 10u
VMODE SMODE 0 pwl(0 0 1u {wide*vdd})
VINP SINP VCM 0
VINN SINN VCM 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach wide 0 1
  alterparam wide=$wide
  reset
  tran 20n 16u 0 20n
  let tail = v(xdut.xcal.xcore.itail1)
  let cmx = (v(xdut.xcal.xcore.xp)+v(xdut.xcal.xcore.xn))/2
  let cmy = (v(xdut.xcal.xcore.yp)+v(xdut.xcal.xcore.yn))/2
  let vcm = v(VCM)
  let outp = v(OUTP)
  let outn = v(OUTN)
  if $wide = 1
    wrdata startup_wide.txt tail cmx cmy vcm outp outn
  else
    wrdata startup_narrow.txt tail cmx cmy vcm outp outn
  end
end
.endc
.end
