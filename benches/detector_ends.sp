* detector_ends: decisions of the whole loop's detector with the bank held at each end of the code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice

* code 0 leaves the filter too fast at every corner and code 127 too slow, so every decision is known:
* code 0 from power-up, then every bit steps high at 3.2 us
.param vdd=1.2
VVDD VDD 0 pwl(0 0 1u {vdd})
IREF VDD IREF 10u
VMODE SMODE 0 0
VINP SINP VCM 0
VINN SINN VCM 0
VCODE code 0 pwl(0 0 3.2u 0 3.2002u {vdd})
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM code code code code code code code clear calen tone sample latch swap
+ DEC biquad_cal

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
tran 1n 4.85u 0 10n
meas tran supply find v(VDD) at=2u

* A vote's decision is read 250 ns after its period starts, as tune_ctrl reads it, and its swap is the
* level during that period. Four votes at code 0 after the supply, the bias and the plates have settled,
* and four at code 127 after the three periods that tune_ctrl leaves a trial code to settle.
foreach end 0 127
  if $end eq 0
    let start = 2.4u
  else
    let start = 3.8u
  end
  let votes = 0
  let wrong = 0
  while votes < 4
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
  print wrong_decisions_code$end
end
wrdata detector_ends v(DEC) v(swap) v(latch) v(OUTP)-v(OUTN)
.endc
.end
