* ==========================================================================
* settle.sp  first integrator settling to 0.1 % on the largest step
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator1.sp

.param period = 781.25n
.param ustep  = 0.158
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
* 773 ns, P2DAC rises at 407 ns.
Vp1     p1_s    0 pulse({vdd} 0 390n 1n 1n 389.25n {period})
Vp1b    p1b_s   0 pulse(0 {vdd} 390n 1n 1n 389.25n {period})
Vp1d    p1d_s   0 pulse({vdd} 0 393n 1n 1n 386.25n {period})
Vp1db   p1db_s  0 pulse(0 {vdd} 393n 1n 1n 386.25n {period})
Vp2     p2_s    0 pulse(0 {vdd} 397n 1n 1n 375n {period})
Vp2b    p2b_s   0 pulse({vdd} 0 397n 1n 1n 375n {period})
Vp2dac  p2dac_s 0 pulse(0 {vdd} 407n 1n 1n 365n {period})
Rp1     p1_s    p1    50
Rp1b    p1b_s   p1b   50
Rp1d    p1d_s   p1d   50
Rp1db   p1db_s  p1db  50
Rp2     p2_s    p2    50
Rp2b    p2b_s   p2b   50
Rp2dac  p2dac_s p2dac 50

* reset for the first four cycles while the CMFB settles
Vrst    rst_s  0 pwl(0 {vdd} {4*period-1n} {vdd} {4*period} 0)
Vrstb   rstb_s 0 pwl(0 0 {4*period-1n} 0 {4*period} {vdd})
Rrst    rst_s  rst  50
Rrstb   rstb_s rstb 50

* ==========================================================================
* Steps: x1 goes 0, +433 mV, 0, -433 mV, 0
* ==========================================================================
* Input u = +-0.158 V against v = -+D gives k1 (u - v) = +-433 mV.
Vin     u 0 pwl(0 0 {4*period} 0 {4*period+1n} {ustep} {5*period} {ustep} {5*period+1n} {-ustep}
+               {7*period} {-ustep} {7*period+1n} {ustep} {8*period} {ustep} {8*period+1n} 0)
Einp    inp_s 0 vol='0.6 + v(u)/2'
Einn    inn_s 0 vol='0.6 - v(u)/2'
Rinp    inp_s inp 500
Rinn    inn_s inn 500
Cinp    inp 0 2p
Cinn    inn 0 2p

* all four DAC units follow one select line
Vsel    sel_s 0 pwl(0 0 {5*period} 0 {5*period+1n} {vdd} {7*period} {vdd} {7*period+1n} 0)
Rsel3   sel_s sel3 50
Rsel2   sel_s sel2 50
Rsel1   sel_s sel1 50
Rsel0   sel_s sel0 50

* ==========================================================================
* Device under test
* ==========================================================================
Xbias   ibias vbp vbpc vbn vdd 0 bias
X1      inp inn vrefp vrefn vcmi vcm sel3 sel2 sel1 sel0 p1 p1b p1d p1db p2 p2b p2dac
+       rst rstb outp outn outp outn vbp vbpc vbn vdd 0 integrator1

* DC start for the CMFB control node, 2 ms time constant
Rstart  x1.xa.ctl vbn 1g

* next stage: adder Cf1 0.7 pF and integrator2 Cs2 0.25 pF a side, taken in P1
XLPN    outp p1  loadp 0   sg13_lv_nmos w=2u l=0.13u
XLPP    outp p1b loadp vdd sg13_lv_pmos w=4u l=0.13u
XLNN    outn p1  loadn 0   sg13_lv_nmos w=2u l=0.13u
XLNP    outn p1b loadn vdd sg13_lv_pmos w=4u l=0.13u
XRPN    loadp p2 vcm 0     sg13_lv_nmos w=2u l=0.13u
XRNN    loadn p2 vcm 0     sg13_lv_nmos w=2u l=0.13u
Cloadp  loadp vcm 0.95p
Cloadn  loadn vcm 0.95p

.control
set num_threads=1
save v(outp) v(outn) v(ibias) @n.x1.xa.xmt.nsg13_lv_pmos[ids]
tran 0.5n 6245n 0 0.5n

let vd = v(outp) - v(outn)
let band = 0
let worst = 0
let previous = vd[0]
let c = 4
* cycles 4 to 7 each integrate one step
while c < 8
  let tstart = c*781.25e-9 + 407.5e-9
  let tend = c*781.25e-9 + 771e-9
  meas tran before find vd at=$&tstart
  meas tran final find vd at=$&tend
  let step = abs(final - before)
  let band = 1e-3*step
  let outside = (abs(vd - final) gt band) * (time ge tstart) * (time le tend) * time
  let last = vecmax(outside) - tstart
  if last > worst
    let worst = last
  end
  echo "step $&c = $&step V, settled after $&last s"
  let c = c + 1
end

let settle_ns = worst*1e9
let ibias_pin_v = v(ibias)[length(time)-1]
let tail_ua = abs(@n.x1.xa.xmt.nsg13_lv_pmos[ids][length(time)-1])*1e6
echo "settle_ns = $&settle_ns"
echo "ibias_pin_v = $&ibias_pin_v"
echo "tail_ua = $&tail_ua"
rusage time
.endc

.end
