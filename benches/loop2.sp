* ==========================================================================
* loop2.sp  second OTA loop gain and CM step in the integrating phase
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator2.sp

.param reset_cycles = 2
.include block_harness.sp

* delayed P2, falls at 777 ns
Vp2d    p2d_s   0 pulse(0 {vdd} 397n 1n 1n 379n {period})
Vp2db   p2db_s  0 pulse({vdd} 0 397n 1n 1n 379n {period})
Rp2d    p2d_s   p2d   50
Rp2db   p2db_s  p2db  50

* ==========================================================================
* Input: the first integrator output at zero, through its output resistance
* ==========================================================================
Vinp    inp_s 0 0.6
Vinn    inn_s 0 0.6
Rinp    inp_s inp 1k
Rinn    inn_s inn 1k

* ==========================================================================
* Device under test with the Tian probe between OUT and FB
* ==========================================================================
Xbias   ibias vbp vbpc vbn vdd 0 bias
X1      inp inn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb outp outn fbp fbn
+       vbp vbpc vbn vdd 0 integrator2

Vprobep outp fbp dc 0 ac 0
Vproben outn fbn dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Iproben 0 outn dc 0 ac 0

* next stage: adder Cf2 0.35 pF a side, taken in P1
XLPN    outp p1  loadp 0   sg13_lv_nmos w=2u l=0.13u
XLPP    outp p1b loadp vdd sg13_lv_pmos w=4u l=0.13u
XLNN    outn p1  loadn 0   sg13_lv_nmos w=2u l=0.13u
XLNP    outn p1b loadn vdd sg13_lv_pmos w=4u l=0.13u
XRPN    loadp p2 vcm 0     sg13_lv_nmos w=2u l=0.13u
XRNN    loadn p2 vcm 0     sg13_lv_nmos w=2u l=0.13u
Cloadp  loadp vcm 0.35p
Cloadn  loadn vcm 0.35p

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
save v(supply) v(outp) v(outn) v(x1.vgp) v(x1.vgn) v(x1.xa.ctl) i(vprobep) i(vproben)
+ @n.x1.xa.xmt.nsg13_lv_pmos[ids]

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
alter @vp2d[pulse]   = [ $vddv $vddv 0 1n 1n 1u 2u ]
alter @vp2db[pulse]  = [ 0 0 0 1n 1n 1u 2u ]
alter @vrst[pulse]   = [ 0 0 0 1n 1n 1u 2u ]
alter @vrstb[pulse]  = [ $vddv $vddv 0 1n 1n 1u 2u ]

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
let tail_ua = abs(@n.x1.xa.xmt.nsg13_lv_pmos[ids])*1e6
set out_cm = "$&out_cm"
set tail_ua = "$&tail_ua"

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
alter @icmp[pulse] = [ 0 0.3u 100n 1n 1n 10u 20u ]
alter @icmn[pulse] = [ 0 0.3u 100n 1n 1n 10u 20u ]
* The first step is a tenth of the output step. At ss_hot on the extracted
* integrator1 the first 5 ps step from the operating point did not converge
* (trouble with node vdd) and every shorter retry failed as well (design
* notes, section 4.10); the step cap stays at 0.5 ns.
tran 0.05n 1.6u 0 0.5n
let cm = (v(outp) + v(outn))/2
write loop_cm.raw cm

echo "tail_ua = $tail_ua"
echo "out_cm = $out_cm"
echo "out_diff_mv = $out_diff_mv"
rusage time
.endc

.end
