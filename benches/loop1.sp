* ==========================================================================
* loop1.sp  first OTA loop gain and CM step in the integrating phase
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator1.sp

.param reset_cycles = 2
.include block_harness.sp

* DAC phase, rises at 407 ns, held low in reset as the clock generator does
Vp2dac  p2dac_s 0 pulse(0 {vdd} {reset_cycles*period + 407n} 1n 1n 365n {period})
Rp2dac  p2dac_s p2dac 50

* ==========================================================================
* Inputs: zero input, DAC units split two up and two down
* ==========================================================================
Vu      u 0 0
Einp    inp_s 0 vol='0.6 + v(u)/2'
Einn    inn_s 0 vol='0.6 - v(u)/2'
Rinp    inp_s inp 500
Rinn    inn_s inn 500
Cinp    inp 0 2p
Cinn    inn 0 2p

* SEL3 and SEL1 swap every cycle so the integrator stays near mid-scale
Vsel3   sel3_s 0 pulse({vdd} 0 {period} 1n 1n {period-1n} {2*period})
Vsel2   sel2_s 0 dc {vdd}
Vsel1   sel1_s 0 pulse(0 {vdd} {period} 1n 1n {period-1n} {2*period})
Vsel0   sel0_s 0 dc 0
Rsel3   sel3_s sel3 50
Rsel2   sel2_s sel2 50
Rsel1   sel1_s sel1 50
Rsel0   sel0_s sel0 50

* ==========================================================================
* Device under test with the Tian probe between OUT and FB
* ==========================================================================
Xbias   ibias vbp vbpc vbn vdd 0 bias
X1      inp inn vrefp vrefn vcmi vcm sel3 sel2 sel1 sel0 p1 p1b p1d p1db p2 p2b p2dac
+       rst rstb outp outn fbp fbn vbp vbpc vbn vdd 0 integrator1

Vprobep outp fbp dc 0 ac 0
Vproben outn fbn dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Iproben 0 outn dc 0 ac 0

* next stage: adder Cf1 0.7 pF and integrator2 Cs2 0.25 pF a side, taken in P1
XLPN    outp p1  loadp 0   sg13_lv_nmos w=2u l=0.13u
XLPP    outp p1b loadp vdd sg13_lv_pmos w=4u l=0.13u
XLNN    outn p1  loadn 0   sg13_lv_nmos w=2u l=0.13u
XLNP    outn p1b loadn vdd sg13_lv_pmos w=4u l=0.13u
XRPN    loadp p2 vcm 0     sg13_lv_nmos w=2u l=0.13u
XRNN    loadn p2 vcm 0     sg13_lv_nmos w=2u l=0.13u
Cloadp  loadp vcm 0.95p
Cloadn  loadn vcm 0.95p

* Held in P2 the virtual grounds and the CMFB control node have no DC path,
* and the output common mode has no DC feedback. After the clocked run,
* bench-only 1 kH inductors hold the virtual grounds at the values read and
* tie the CMFB control node to the output common mode, shifted by the
* difference read, so the operating point is the clocked one and they are
* open above 100 kHz. 1 Gohm holds are not used because about 35 pA of gate
* and switch leakage moves a held node by tens of mV and the output common
* mode then rails. During the clocked run the inductors are 1 nH behind
* 1 Tohm, since a kH inductor at picosecond steps stalls the time step.
Vholdp  holdp 0 0.3
Vholdn  holdn 0 0.3
Lholdp  holdp holdp_l 1n
Lholdn  holdn holdn_l 1n
Rholdp  holdp_l x1.vgp 1e12
Rholdn  holdn_l x1.vgn 1e12
Ltiep   outp tiep 1n
Ltien   outn tien 1n
Rtiep   tiep tie 1e12
Rtien   tien tie 1e12
Vtie    tie x1.xa.ctl 0.25

* DC start for the CMFB control node
Rstart  x1.xa.ctl vbn 1g

* common-mode step: equal current steps into both outputs
Icmp    0 outp pulse(0 0 100n 1n 1n 10u 20u)
Icmn    0 outn pulse(0 0 100n 1n 1n 10u 20u)

.control
set num_threads=1
set numdgt = 12
* The extracted netlist renumbers its devices, so the tail current is
* read by the ota1 bench on the schematic OTA.
save v(supply) v(outp) v(outn) v(x1.vgp) v(x1.vgn) v(x1.xa.ctl) i(vprobep) i(vproben)

* clocked run, ending late in P2 of cycle 30
tran 1n 24202.5n 0 1n
let last = length(time) - 1
let value = v(supply)[last]
set vddv = "$&value"
let value = v(x1.vgp)[last]
set vgp = "$&value"
let value = v(x1.vgn)[last]
set vgn = "$&value"
let value = v(x1.xa.ctl)[last]
set ctl = "$&value"
let value = (v(outp)[last] + v(outn)[last])/2
set outcm = "$&value"
let value = v(outp)[last] - v(outn)[last]
set outd = "$&value"
echo "clocked: vgp = $vgp, vgn = $vgn, ctl = $ctl, out_cm = $outcm, out_diff = $outd"

* hold P2
alter @vp1[pulse]    = [ 0 0 0 1n 1n 1u 2u ]
alter @vp1b[pulse]   = [ $vddv $vddv 0 1n 1n 1u 2u ]
alter @vp1d[pulse]   = [ 0 0 0 1n 1n 1u 2u ]
alter @vp1db[pulse]  = [ $vddv $vddv 0 1n 1n 1u 2u ]
alter @vp2[pulse]    = [ $vddv $vddv 0 1n 1n 1u 2u ]
alter @vp2b[pulse]   = [ 0 0 0 1n 1n 1u 2u ]
alter @vp2dac[pulse] = [ $vddv $vddv 0 1n 1n 1u 2u ]
alter @vrst[pulse]   = [ 0 0 0 1n 1n 1u 2u ]
alter @vrstb[pulse]  = [ $vddv $vddv 0 1n 1n 1u 2u ]
alter @vsel3[pulse]  = [ $vddv $vddv 0 1n 1n 1u 2u ]
alter @vsel1[pulse]  = [ 0 0 0 1n 1n 1u 2u ]

alter vholdp dc = $vgp
alter vholdn dc = $vgn
let value = $outcm - $ctl
alter vtie dc = $&value
alter lholdp = 1e3
alter lholdn = 1e3
alter ltiep = 1e3
alter ltien = 1e3
alter rholdp = 1m
alter rholdn = 1m
alter rtiep = 1m
alter rtien = 1m
op
print v(outp) v(outn) v(x1.vgp) v(x1.vgn) v(x1.xa.ctl)
let out_cm = (v(outp) + v(outn))/2
let out_diff_mv = 1e3*(v(outp) - v(outn))
set out_diff_mv = "$&out_diff_mv"
set out_cm = "$&out_cm"

* Tian probe, differential excitation: voltage run then current run
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 100k 1g
set first = $curplot
let vfirst = (v(outp) - v(outn))/2
let ifirst = (i(vprobep) - i(vproben))/2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 100k 1g
let vsecond = (v(outp) - v(outn))/2
let isecond = (i(vprobep) - i(vproben))/2

* both runs to loop_post.py, which forms the loop gain and its margin
let vfirst = {$first}.vfirst
let ifirst = {$first}.ifirst
write loop_ac.raw vfirst ifirst vsecond isecond

* common-mode step
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @icmp[pulse] = [ 0 1u 100n 1n 1n 10u 20u ]
alter @icmn[pulse] = [ 0 1u 100n 1n 1n 10u 20u ]
* The first step is a tenth of the output step. At ss_hot on the extracted
* integrator1 the first 5 ps step from the operating point did not converge
* (trouble with node vdd) and every shorter retry failed as well (design
* notes, section 4.10); the step cap stays at 0.5 ns.
tran 0.05n 1.6u 0 0.5n
let cm = (v(outp) + v(outn))/2
write loop_cm.raw cm

echo "out_cm = $out_cm"
echo "out_diff_mv = $out_diff_mv"
rusage time
.endc

.end
