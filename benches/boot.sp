* ==========================================================================
* boot.sp  bootstrapped switch device voltages at full scale
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator1.sp
.include ../spice/adder.sp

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

* reset for the first two cycles
Vrst    rst_s  0 pulse({vdd} 0 {2*period-1n} 1n 1n 1 2)
Vrstb   rstb_s 0 pulse(0 {vdd} {2*period-1n} 1n 1n 1 2)
Rrst    rst_s  rst  50
Rrstb   rstb_s rstb 50

* ==========================================================================
* Full-scale input, both polarities
* ==========================================================================
* INP holds 0.9 V and INN 0.3 V for five cycles, then they swap in P2 of
* cycle 4 while every bootstrap is off. The select lines follow early in
* cycle 5, before its DAC phase, so the DAC cancels the input and the
* differential integrator output stays near zero.
Vinp    inp_s 0 pwl(0 0.9 {4*period+480n} 0.9 {4*period+580n} 0.3)
Vinn    inn_s 0 pwl(0 0.3 {4*period+480n} 0.3 {4*period+580n} 0.9)
Rinp    inp_s inp 500
Rinn    inn_s inn 500
Cinp    inp 0 2p
Cinn    inn 0 2p

Vsel    sel_s 0 pwl(0 {vdd} {5*period+100n} {vdd} {5*period+101n} 0)
Rsel3   sel_s sel3 50
Rsel2   sel_s sel2 50
Rsel1   sel_s sel1 50
Rsel0   sel_s sel0 50

* ==========================================================================
* Devices under test
* ==========================================================================
Xbias   ibias vbp vbpc vbn vdd 0 bias
Xint    inp inn vrefp vrefn vcmi vcm sel3 sel2 sel1 sel0 p1 p1b p1d p1db p2 p2b p2dac
+       rst rstb x1p x1n x1p x1n vbp vbpc vbn vdd 0 integrator1
Xadd    inp inn x1p x1n vcm vcm vcm p1 p1b p1d p1db p2 p2b sump sumn vdd 0 adder

* DC start for the CMFB control node, 2 ms time constant
Rstart  xint.xa.ctl vbn 1g

* integrator2 input, Cs2 0.25 pF a side taken in P1
XLPN    x1p p1  loadp 0   sg13_lv_nmos w=2u l=0.13u
XLPP    x1p p1b loadp vdd sg13_lv_pmos w=4u l=0.13u
XLNN    x1n p1  loadn 0   sg13_lv_nmos w=2u l=0.13u
XLNP    x1n p1b loadn vdd sg13_lv_pmos w=4u l=0.13u
XRPN    loadp p2 vcm 0    sg13_lv_nmos w=2u l=0.13u
XRNN    loadn p2 vcm 0    sg13_lv_nmos w=2u l=0.13u
Cloadp  loadp vcm 0.25p
Cloadn  loadn vcm 0.25p

* flash input
Csump   sump 0 10f
Csumn   sumn 0 10f

.control
set num_threads=1

* ==========================================================================
* Terminal pairs of every device
* ==========================================================================
* Each device gives drain-source, gate-source, gate-drain and the three to
* bulk, without repeats, in the order of its cell file. The boosted NMOS
* switches (XSP, XSN, XM4, XMSW, XMIN) leave out gate-to-bulk, because
* their channel is on whenever the gate is boosted and holds the oxide
* field near VDD. That pair is measured on its own.

* integrator1, bootstrap of each side, XM1 to XM8
set int1_pairs = ( v(xint.xbp.bot) v(p1db) v(p1db)-v(xint.xbp.bot)
+ v(xint.xbp.top)-v(vdd) v(xint.gp)-v(vdd) v(xint.gp)-v(xint.xbp.top)
+ v(xint.gp)-v(xint.xbp.top) v(xint.xbp.x)-v(xint.xbp.top) v(xint.xbp.x)-v(xint.gp)
+ v(xint.xbp.bot)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xbp.bot) v(xint.xbp.bot) v(inp)
+ v(xint.xbp.x)-v(xint.xbp.bot) v(p1d)-v(xint.xbp.bot) v(p1d)-v(xint.xbp.x) v(xint.xbp.x) v(xint.xbp.bot) v(p1d)
+ v(xint.xbp.x)-v(xint.xbp.top) v(xint.gp)-v(xint.xbp.top) v(xint.gp)-v(xint.xbp.x)
+ v(xint.gp)-v(xint.xbp.mid) v(vdd)-v(xint.xbp.mid) v(vdd)-v(xint.gp) v(xint.gp) v(xint.xbp.mid) v(vdd)
+ v(xint.xbp.mid) v(p1db) v(p1db)-v(xint.xbp.mid) )
set int1_pairs = ( $int1_pairs v(xint.xbn.bot) v(p1db) v(p1db)-v(xint.xbn.bot)
+ v(xint.xbn.top)-v(vdd) v(xint.gn)-v(vdd) v(xint.gn)-v(xint.xbn.top)
+ v(xint.gn)-v(xint.xbn.top) v(xint.xbn.x)-v(xint.xbn.top) v(xint.xbn.x)-v(xint.gn)
+ v(xint.xbn.bot)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xbn.bot) v(xint.xbn.bot) v(inn)
+ v(xint.xbn.x)-v(xint.xbn.bot) v(p1d)-v(xint.xbn.bot) v(p1d)-v(xint.xbn.x) v(xint.xbn.x) v(xint.xbn.bot) v(p1d)
+ v(xint.xbn.x)-v(xint.xbn.top) v(xint.gn)-v(xint.xbn.top) v(xint.gn)-v(xint.xbn.x)
+ v(xint.gn)-v(xint.xbn.mid) v(vdd)-v(xint.xbn.mid) v(vdd)-v(xint.gn) v(xint.gn) v(xint.xbn.mid) v(vdd)
+ v(xint.xbn.mid) v(p1db) v(p1db)-v(xint.xbn.mid) )

* integrator1, sampling switches XSP and XSN of the four DAC units
set int1_pairs = ( $int1_pairs
+ v(xint.xu0.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu0.botp) v(xint.xu0.botp) v(inp)
+ v(xint.xu0.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu0.botn) v(xint.xu0.botn) v(inn)
+ v(xint.xu1.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu1.botp) v(xint.xu1.botp) v(inp)
+ v(xint.xu1.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu1.botn) v(xint.xu1.botn) v(inn)
+ v(xint.xu2.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu2.botp) v(xint.xu2.botp) v(inp)
+ v(xint.xu2.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu2.botn) v(xint.xu2.botn) v(inn)
+ v(xint.xu3.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu3.botp) v(xint.xu3.botp) v(inp)
+ v(xint.xu3.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu3.botn) v(xint.xu3.botn) v(inn) )

* adder, bootstrap of each side, XMSW to XMOFF
set adder_pairs = ( v(inp)-v(xadd.plate_up) v(xadd.xbootp.gate)-v(xadd.plate_up)
+ v(xadd.xbootp.gate)-v(inp) v(inp) v(xadd.plate_up)
+ v(inp)-v(xadd.xbootp.plate) v(xadd.xbootp.gate)-v(xadd.xbootp.plate) v(xadd.xbootp.gate)-v(inp)
+ v(inp) v(xadd.xbootp.plate)
+ v(xadd.xbootp.plate) v(p2) v(p2)-v(xadd.xbootp.plate)
+ v(vdd)-v(xadd.xbootp.boost) v(xadd.xbootp.gate)-v(xadd.xbootp.boost) v(xadd.xbootp.gate)-v(vdd)
+ v(xadd.xbootp.gate)-v(xadd.xbootp.boost) v(xadd.xbootp.pass)-v(xadd.xbootp.boost)
+ v(xadd.xbootp.pass)-v(xadd.xbootp.gate)
+ v(xadd.xbootp.pass)-v(vdd) v(p2b)-v(vdd) v(p2b)-v(xadd.xbootp.pass)
+ v(xadd.xbootp.pass)-v(xadd.xbootp.plate) v(p2b)-v(xadd.xbootp.plate) v(p2b)-v(xadd.xbootp.pass)
+ v(xadd.xbootp.pass) v(xadd.xbootp.plate) v(p2b)
+ v(xadd.xbootp.gate)-v(xadd.xbootp.cascode) v(vdd)-v(xadd.xbootp.cascode) v(vdd)-v(xadd.xbootp.gate)
+ v(xadd.xbootp.gate) v(xadd.xbootp.cascode) v(vdd)
+ v(xadd.xbootp.cascode) v(p2) v(p2)-v(xadd.xbootp.cascode) )
set adder_pairs = ( $adder_pairs v(inn)-v(xadd.plate_un) v(xadd.xbootn.gate)-v(xadd.plate_un)
+ v(xadd.xbootn.gate)-v(inn) v(inn) v(xadd.plate_un)
+ v(inn)-v(xadd.xbootn.plate) v(xadd.xbootn.gate)-v(xadd.xbootn.plate) v(xadd.xbootn.gate)-v(inn)
+ v(inn) v(xadd.xbootn.plate)
+ v(xadd.xbootn.plate) v(p2) v(p2)-v(xadd.xbootn.plate)
+ v(vdd)-v(xadd.xbootn.boost) v(xadd.xbootn.gate)-v(xadd.xbootn.boost) v(xadd.xbootn.gate)-v(vdd)
+ v(xadd.xbootn.gate)-v(xadd.xbootn.boost) v(xadd.xbootn.pass)-v(xadd.xbootn.boost)
+ v(xadd.xbootn.pass)-v(xadd.xbootn.gate)
+ v(xadd.xbootn.pass)-v(vdd) v(p2b)-v(vdd) v(p2b)-v(xadd.xbootn.pass)
+ v(xadd.xbootn.pass)-v(xadd.xbootn.plate) v(p2b)-v(xadd.xbootn.plate) v(p2b)-v(xadd.xbootn.pass)
+ v(xadd.xbootn.pass) v(xadd.xbootn.plate) v(p2b)
+ v(xadd.xbootn.gate)-v(xadd.xbootn.cascode) v(vdd)-v(xadd.xbootn.cascode) v(vdd)-v(xadd.xbootn.gate)
+ v(xadd.xbootn.gate) v(xadd.xbootn.cascode) v(vdd)
+ v(xadd.xbootn.cascode) v(p2) v(p2)-v(xadd.xbootn.cascode) )

* boosted gates to the substrate
set gate_bulk_pairs = ( v(xint.gp) v(xint.gn) v(xadd.xbootp.gate) v(xadd.xbootn.gate) )

* ==========================================================================
* Run: eight cycles, measured from the end of reset
* ==========================================================================
save v(inp) v(inn) v(vdd) v(p1d) v(p1db) v(p2) v(p2b)
+    v(xint.gp) v(xint.gn) v(xint.xbp.top) v(xint.xbp.bot) v(xint.xbp.x) v(xint.xbp.mid)
+    v(xint.xbn.top) v(xint.xbn.bot) v(xint.xbn.x) v(xint.xbn.mid)
+    v(xint.xu0.botp) v(xint.xu0.botn) v(xint.xu1.botp) v(xint.xu1.botn)
+    v(xint.xu2.botp) v(xint.xu2.botn) v(xint.xu3.botp) v(xint.xu3.botn)
+    v(xadd.plate_up) v(xadd.xbootp.gate) v(xadd.xbootp.plate) v(xadd.xbootp.boost)
+    v(xadd.xbootp.pass) v(xadd.xbootp.cascode)
+    v(xadd.plate_un) v(xadd.xbootn.gate) v(xadd.xbootn.plate) v(xadd.xbootn.boost)
+    v(xadd.xbootn.pass) v(xadd.xbootn.cascode)
tran 0.5n 6250n 0 0.5n

let tfrom = 2*781.25e-9

* A pair whose vector or measure fails is not counted, and then no figure
* is printed.
let vmax = 0
let attempted = 0
let measured = 0
foreach pair $int1_pairs
  unlet difference pair_max
  let attempted = attempted + 1
  let difference = abs($pair)
  meas tran pair_max max difference from=$&tfrom
  let measured = measured + 1 + 0*pair_max
  if pair_max gt vmax
    let vmax = pair_max
    set int1_worst = $pair
  end
end
let int1_boot_vmax_v = vmax
let complete = measured eq attempted

let vmax = 0
let attempted = 0
let measured = 0
foreach pair $adder_pairs
  unlet difference pair_max
  let attempted = attempted + 1
  let difference = abs($pair)
  meas tran pair_max max difference from=$&tfrom
  let measured = measured + 1 + 0*pair_max
  if pair_max gt vmax
    let vmax = pair_max
    set adder_worst = $pair
  end
end
let adder_boot_vmax_v = vmax
let complete = complete * (measured eq attempted)

let vmax = 0
let attempted = 0
let measured = 0
foreach pair $gate_bulk_pairs
  unlet difference pair_max
  let attempted = attempted + 1
  let difference = abs($pair)
  meas tran pair_max max difference from=$&tfrom
  let measured = measured + 1 + 0*pair_max
  if pair_max gt vmax
    let vmax = pair_max
    set gate_bulk_worst = $pair
  end
end
let boot_gate_bulk_v = vmax
let complete = complete * (measured eq attempted)

* ==========================================================================
* Figures
* ==========================================================================
if complete
  let boot_vmax_v = max(int1_boot_vmax_v, adder_boot_vmax_v)
  echo "integrator1 largest pair: $int1_worst"
  echo "adder largest pair: $adder_worst"
  echo "largest gate to bulk: $gate_bulk_worst"
  echo "int1_boot_vmax_v = $&int1_boot_vmax_v"
  echo "adder_boot_vmax_v = $&adder_boot_vmax_v"
  echo "boot_vmax_v = $&boot_vmax_v"
  echo "boot_gate_bulk_v = $&boot_gate_bulk_v"
else
  echo "error: a pair measure failed, no figure printed"
end
rusage time
.endc

.end
