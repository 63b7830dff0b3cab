* ==========================================================================
* settle.sp  first integrator settling to 0.1 % on the largest step
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator1.sp

.param reset_cycles = 4
.param ustep        = 0.158
.include block_harness.sp

* DAC phase, rises at 407 ns, held low in reset as the clock generator does
Vp2dac  p2dac_s 0 pulse(0 {vdd} {reset_cycles*period + 407n} 1n 1n 365n {period})
Rp2dac  p2dac_s p2dac 50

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
* The extracted netlist renumbers its devices, so the tail current is
* read by the ota1 bench on the schematic OTA.
save v(outp) v(outn) v(u) v(sel_s) v(p2_s) v(ibias)

* clocked run over the four steps
tran 0.5n 6245n 0 0.5n
write settle.raw v(outp) v(outn)
let last = length(time) - 1
let ibias_pin_v = v(ibias)[last]
echo "ibias_pin_v = $&ibias_pin_v"

* A stop set after a run lies in the past for ngspice, which warns, so
* the held runs start from a reset circuit.
reset

* Each step again, with its P2 held for 2.5 us from 760 ns into the cycle
* so that x1 reaches its final value. Input and selection are frozen
* where they are, so the held cycle takes no other charge.
foreach c 4 5 6 7
  let thold = $c*781.25e-9 + 760e-9
  let tend = thold + 2.5e-6
  stop when time > $&thold
  tran 0.5n $&tend 0 0.5n
  let last = length(time) - 1
  let value = v(u)[last]
  set hold_u = "$&value"
  let value = v(sel_s)[last]
  set hold_sel = "$&value"
  let value = v(p2_s)[last]
  set vddv = "$&value"
  alter @vp1[pulse]    = [ 0 0 0 1n 1n 1u 2u ]
  alter @vp1b[pulse]   = [ $vddv $vddv 0 1n 1n 1u 2u ]
  alter @vp1d[pulse]   = [ 0 0 0 1n 1n 1u 2u ]
  alter @vp1db[pulse]  = [ $vddv $vddv 0 1n 1n 1u 2u ]
  alter @vp2[pulse]    = [ $vddv $vddv 0 1n 1n 1u 2u ]
  alter @vp2b[pulse]   = [ 0 0 0 1n 1n 1u 2u ]
  alter @vp2dac[pulse] = [ $vddv $vddv 0 1n 1n 1u 2u ]
  alter @vin[pwl]      = [ 0 $hold_u 1 $hold_u ]
  alter @vsel[pwl]     = [ 0 $hold_sel 1 $hold_sel ]

  * the stop stays armed and would end the resumed run at once
  delete all
  resume
  write settle_held{$c}.raw v(outp) v(outn)
  reset
end
rusage time
.endc

.end
