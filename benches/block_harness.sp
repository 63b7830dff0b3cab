* ==========================================================================
* block_harness.sp  supplies, references and clock phases of block benches
* ==========================================================================
* The including deck sets reset_cycles and adds its own DAC phase (P2DAC)
* or delayed P2 (P2D), since an unused source's edges still move the time
* steps of the run.

.param period = 781.25n
.option method=gear reltol=1e-4 rshunt=1e12

* ==========================================================================
* Supplies and references
* ==========================================================================
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vrefp   refp_s 0 0.9
Rrefp   refp_s vrefp 20
Vrefn   refn_s 0 0.3
Rrefn   refn_s vrefn 20
Vcm     vcm_s 0 0.6
Rcm     vcm_s vcm 20
Vcmi    vcmi_s 0 0.3
Rcmi    vcmi_s vcmi 20

* bias current into the pin
Ibias   0 ibias 5u
Rbias   ibias 0 10meg
Cbias   ibias 0 1p

* ==========================================================================
* Clock phases, 50 ohm and 1 ns edges
* ==========================================================================
* Each cycle opens in P1. P1 falls at 390 ns, P2 is high from 398 ns to
* 773 ns.
Vp1     p1_s    0 pulse({vdd} 0 390n 1n 1n 389.25n {period})
Vp1b    p1b_s   0 pulse(0 {vdd} 390n 1n 1n 389.25n {period})
Vp1d    p1d_s   0 pulse({vdd} 0 393n 1n 1n 386.25n {period})
Vp1db   p1db_s  0 pulse(0 {vdd} 393n 1n 1n 386.25n {period})
Vp2     p2_s    0 pulse(0 {vdd} 397n 1n 1n 375n {period})
Vp2b    p2b_s   0 pulse({vdd} 0 397n 1n 1n 375n {period})
Rp1     p1_s    p1    50
Rp1b    p1b_s   p1b   50
Rp1d    p1d_s   p1d   50
Rp1db   p1db_s  p1db  50
Rp2     p2_s    p2    50
Rp2b    p2b_s   p2b   50

* reset for the first reset_cycles cycles
Vrst    rst_s  0 pulse({vdd} 0 {reset_cycles*period-1n} 1n 1n 1 2)
Vrstb   rstb_s 0 pulse(0 {vdd} {reset_cycles*period-1n} 1n 1n 1 2)
Rrst    rst_s  rst  50
Rrstb   rstb_s rstb 50
