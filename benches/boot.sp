* ==========================================================================
* boot.sp  bootstrapped switch device voltages at full scale
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator1.sp
.include ../spice/adder.sp

.param reset_cycles = 2
.include block_harness.sp

* DAC phase, rises at 407 ns, held low in reset as the clock generator does
Vp2dac  p2dac_s 0 pulse(0 {vdd} {reset_cycles*period + 407n} 1n 1n 365n {period})
Rp2dac  p2dac_s p2dac 50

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
* Each device gives its oxide and drain-source pairs (gate-source,
* gate-drain, gate-bulk, drain-source) and its junction pairs (drain and
* source to bulk, and a PMOS n-well to the substrate), without repeats, in
* the order of its cell file. The boosted NMOS switches (XSP, XSN, XM4,
* XMSW, XMIN) leave out gate-to-bulk, because their channel is on whenever
* the gate is boosted and holds the oxide field near VDD. That pair is
* measured on its own. The rows hold the first group to 1.6 V and the
* junctions to 6 V, half the 12 V source and drain to body breakdown of
* the SG13G2 Process Specification, sections 2.1 and 2.2.

* integrator1, bootstrap of each side, XM1 to XM8
set oxide_pairs = ( v(xint.xbp.bot) v(p1db) v(p1db)-v(xint.xbp.bot)
+ v(xint.xbp.top)-v(vdd) v(xint.gp)-v(vdd) v(xint.gp)-v(xint.xbp.top)
+ v(xint.gp)-v(xint.xbp.top) v(xint.xbp.x)-v(xint.xbp.top) v(xint.xbp.x)-v(xint.gp)
+ v(xint.xbp.bot)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xbp.bot)
+ v(xint.xbp.x)-v(xint.xbp.bot) v(p1d)-v(xint.xbp.bot) v(p1d)-v(xint.xbp.x) v(p1d)
+ v(xint.xbp.x)-v(xint.xbp.top) v(xint.gp)-v(xint.xbp.top) v(xint.gp)-v(xint.xbp.x)
+ v(xint.gp)-v(xint.xbp.mid) v(vdd)-v(xint.xbp.mid) v(vdd)-v(xint.gp) v(vdd)
+ v(xint.xbp.mid) v(p1db) v(p1db)-v(xint.xbp.mid) )
set oxide_pairs = ( $oxide_pairs v(xint.xbn.bot) v(p1db) v(p1db)-v(xint.xbn.bot)
+ v(xint.xbn.top)-v(vdd) v(xint.gn)-v(vdd) v(xint.gn)-v(xint.xbn.top)
+ v(xint.gn)-v(xint.xbn.top) v(xint.xbn.x)-v(xint.xbn.top) v(xint.xbn.x)-v(xint.gn)
+ v(xint.xbn.bot)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xbn.bot)
+ v(xint.xbn.x)-v(xint.xbn.bot) v(p1d)-v(xint.xbn.bot) v(p1d)-v(xint.xbn.x) v(p1d)
+ v(xint.xbn.x)-v(xint.xbn.top) v(xint.gn)-v(xint.xbn.top) v(xint.gn)-v(xint.xbn.x)
+ v(xint.gn)-v(xint.xbn.mid) v(vdd)-v(xint.xbn.mid) v(vdd)-v(xint.gn) v(vdd)
+ v(xint.xbn.mid) v(p1db) v(p1db)-v(xint.xbn.mid) )
set junction_pairs = ( v(xint.xbp.bot)
+ v(vdd)-v(xint.xbp.top) v(xint.gp)-v(xint.xbp.top) v(xint.xbp.top)
+ v(xint.xbp.bot) v(inp)
+ v(xint.xbp.x) v(xint.xbp.bot)
+ v(xint.xbp.x)-v(xint.xbp.top)
+ v(xint.gp) v(xint.xbp.mid)
+ v(xint.xbp.mid) )
set junction_pairs = ( $junction_pairs v(xint.xbn.bot)
+ v(vdd)-v(xint.xbn.top) v(xint.gn)-v(xint.xbn.top) v(xint.xbn.top)
+ v(xint.xbn.bot) v(inn)
+ v(xint.xbn.x) v(xint.xbn.bot)
+ v(xint.xbn.x)-v(xint.xbn.top)
+ v(xint.gn) v(xint.xbn.mid)
+ v(xint.xbn.mid) )

* integrator1, sampling switches XSP and XSN of the four DAC units
set oxide_pairs = ( $oxide_pairs
+ v(xint.xu0.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu0.botp)
+ v(xint.xu0.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu0.botn)
+ v(xint.xu1.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu1.botp)
+ v(xint.xu1.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu1.botn)
+ v(xint.xu2.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu2.botp)
+ v(xint.xu2.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu2.botn)
+ v(xint.xu3.botp)-v(inp) v(xint.gp)-v(inp) v(xint.gp)-v(xint.xu3.botp)
+ v(xint.xu3.botn)-v(inn) v(xint.gn)-v(inn) v(xint.gn)-v(xint.xu3.botn) )
set junction_pairs = ( $junction_pairs
+ v(xint.xu0.botp) v(inp)
+ v(xint.xu0.botn) v(inn)
+ v(xint.xu1.botp) v(inp)
+ v(xint.xu1.botn) v(inn)
+ v(xint.xu2.botp) v(inp)
+ v(xint.xu2.botn) v(inn)
+ v(xint.xu3.botp) v(inp)
+ v(xint.xu3.botn) v(inn) )

* adder, bootstrap of each side, XMSW to XMOFF
set oxide_pairs = ( $oxide_pairs v(inp)-v(xadd.plate_up) v(xadd.xbootp.gate)-v(xadd.plate_up) v(xadd.xbootp.gate)-v(inp)
+ v(inp)-v(xadd.xbootp.plate) v(xadd.xbootp.gate)-v(xadd.xbootp.plate)
+ v(xadd.xbootp.plate) v(p2) v(p2)-v(xadd.xbootp.plate)
+ v(vdd)-v(xadd.xbootp.boost) v(xadd.xbootp.gate)-v(xadd.xbootp.boost) v(xadd.xbootp.gate)-v(vdd)
+ v(xadd.xbootp.pass)-v(xadd.xbootp.boost) v(xadd.xbootp.pass)-v(xadd.xbootp.gate)
+ v(xadd.xbootp.pass)-v(vdd) v(p2b)-v(vdd) v(p2b)-v(xadd.xbootp.pass)
+ v(xadd.xbootp.pass)-v(xadd.xbootp.plate) v(p2b)-v(xadd.xbootp.plate) v(p2b)
+ v(xadd.xbootp.gate)-v(xadd.xbootp.cascode) v(vdd)-v(xadd.xbootp.cascode) v(vdd)
+ v(xadd.xbootp.cascode) v(p2) v(p2)-v(xadd.xbootp.cascode) )
set oxide_pairs = ( $oxide_pairs v(inn)-v(xadd.plate_un) v(xadd.xbootn.gate)-v(xadd.plate_un) v(xadd.xbootn.gate)-v(inn)
+ v(inn)-v(xadd.xbootn.plate) v(xadd.xbootn.gate)-v(xadd.xbootn.plate)
+ v(xadd.xbootn.plate) v(p2) v(p2)-v(xadd.xbootn.plate)
+ v(vdd)-v(xadd.xbootn.boost) v(xadd.xbootn.gate)-v(xadd.xbootn.boost) v(xadd.xbootn.gate)-v(vdd)
+ v(xadd.xbootn.pass)-v(xadd.xbootn.boost) v(xadd.xbootn.pass)-v(xadd.xbootn.gate)
+ v(xadd.xbootn.pass)-v(vdd) v(p2b)-v(vdd) v(p2b)-v(xadd.xbootn.pass)
+ v(xadd.xbootn.pass)-v(xadd.xbootn.plate) v(p2b)-v(xadd.xbootn.plate) v(p2b)
+ v(xadd.xbootn.gate)-v(xadd.xbootn.cascode) v(vdd)-v(xadd.xbootn.cascode) v(vdd)
+ v(xadd.xbootn.cascode) v(p2) v(p2)-v(xadd.xbootn.cascode) )
set junction_pairs = ( $junction_pairs v(inp) v(xadd.plate_up)
+ v(xadd.xbootp.plate)
+ v(vdd)-v(xadd.xbootp.boost) v(xadd.xbootp.boost)
+ v(xadd.xbootp.gate)-v(xadd.xbootp.boost)
+ v(xadd.xbootp.pass)-v(vdd) v(vdd)
+ v(xadd.xbootp.pass)
+ v(xadd.xbootp.gate) v(xadd.xbootp.cascode) )
set junction_pairs = ( $junction_pairs v(inn) v(xadd.plate_un)
+ v(xadd.xbootn.plate)
+ v(vdd)-v(xadd.xbootn.boost) v(xadd.xbootn.boost)
+ v(xadd.xbootn.gate)-v(xadd.xbootn.boost)
+ v(xadd.xbootn.pass)-v(vdd) v(vdd)
+ v(xadd.xbootn.pass)
+ v(xadd.xbootn.gate) v(xadd.xbootn.cascode) )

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
let complete = 1

let vmax = 0
let attempted = 0
let measured = 0
foreach pair $oxide_pairs
  unlet difference pair_max
  let attempted = attempted + 1
  let difference = abs($pair)
  meas tran pair_max max difference from=$&tfrom
  let measured = measured + 1 + 0*pair_max
  if pair_max gt vmax
    let vmax = pair_max
    set oxide_worst = $pair
  end
end
let oxide_vmax = vmax
let complete = complete * (measured eq attempted)

let vmax = 0
let attempted = 0
let measured = 0
foreach pair $junction_pairs
  unlet difference pair_max
  let attempted = attempted + 1
  let difference = abs($pair)
  meas tran pair_max max difference from=$&tfrom
  let measured = measured + 1 + 0*pair_max
  if pair_max gt vmax
    let vmax = pair_max
    set junction_worst = $pair
  end
end
let junction_vmax = vmax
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
let gate_bulk_vmax = vmax
let complete = complete * (measured eq attempted)

* ==========================================================================
* Figures
* ==========================================================================
if complete
  echo "largest oxide or drain-source pair: $oxide_worst"
  echo "largest junction pair: $junction_worst"
  echo "largest gate to bulk: $gate_bulk_worst"
  echo "boot_oxide_vmax_v = $&oxide_vmax"
  echo "boot_junction_vmax_v = $&junction_vmax"
  echo "boot_gate_bulk_v = $&gate_bulk_vmax"
else
  echo "error: a pair measure failed, no figure printed"
end
rusage time
.endc

.end
