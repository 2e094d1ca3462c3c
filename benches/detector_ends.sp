* detector_ends: decisions of the whole loop's detector with the bank held at each end of the code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice

* code 0 leaves the filter too fast at every corner and code 127 too slow, so every decision is known
.param vdd=1.2 code=0
.param b6={floor(code/64)} b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
VVDD VDD 0 pwl(0 0 1u {vdd})
IREF VDD IREF 10u
VMODE SMODE 0 0
VINP SINP VCM 0
VINN SINN VCM 0
VB6 c6 0 {b6*vdd}
VB5 c5 0 {b5*vdd}
VB4 c4 0 {b4*vdd}
VB3 c3 0 {b3*vdd}
VB2 c2 0 {b2*vdd}
VB1 c1 0 {b1*vdd}
VB0 c0 0 {b0*vdd}
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM c6 c5 c4 c3 c2 c1 c0 clear calen tone sample latch swap DEC biquad_cal

* the strobes of tune_ctrl at CLK / 4 = 5 MHz with 200 ps edges: tone high for the period's first half,
* sample for its first quarter, latch for its last, swap every other period; clear closes every unit
* until 1.5 us, as the reset does
VCLEAR clear 0 pwl(0 0 0.1u {vdd} 1.5u {vdd} 1.5002u 0)
VCALEN calen 0 pwl(0 0 0.1u {vdd})
VTONE tone 0 pulse(0 {vdd} 0 200p 200p 99.8n 200n)
VSAMPLE sample 0 pulse(0 {vdd} 0 200p 200p 49.8n 200n)
VLATCH latch 0 pulse(0 {vdd} 150n 200p 200p 49.8n 200n)
VSWAP swap 0 pulse(0 {vdd} 200n 200p 200p 199.8n 400n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3
foreach end 0 127
  alterparam code=$end
  reset
  tran 1n 4.05u 0 10n
  * a vote's decision is read 250 ns after its period starts, as tune_ctrl reads it; its swap is the level
  * during that period. Votes start 2.4 us in, after the supply, the bias and the plates have settled.
  meas tran supply find v(VDD) at=2u
  let votes = 0
  let wrong = 0
  let start = 2.4u
  while start < 3.75u
    let at_decision = start + 250n
    let at_swap = start + 100n
    meas tran dec_raw find v(DEC) at=$&at_decision
    meas tran swap_level find v(swap) at=$&at_swap
    let too_fast = (dec_raw gt supply/2) ne (swap_level gt supply/2)
    if $end eq 0
      let wrong = wrong + (too_fast eq 0)
    else
      let wrong = wrong + (too_fast eq 1)
    end
    let votes = votes + 1
    let start = start + 200n
  end
  let wrong_decisions_code$end = wrong
  let votes_code$end = votes
  print wrong_decisions_code$end votes_code$end
  wrdata detector_ends_code$end v(DEC) v(swap) v(latch) v(OUTP)-v(OUTN)
end
.endc
.end
