* ==========================================================================
* integrator1.sp  first integrator with DAC and bootstrapped sampling
* ==========================================================================

* --------------------------------------------------------------------------
* Bootstrap for one side: G follows IN plus VDD while CK is high
* --------------------------------------------------------------------------
.subckt integrator1_boot IN G CK CKB VDD VSS
XCB   top  bot  cap_cmim w=16.3u l=16.3u                   $ 400 fF, nine tenths of VDD over the gate and well load
XM1   bot  CKB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u       $ slow discharge, so IN is not pulled down while G falls
XM2   top  G    VDD  top  sg13_lv_pmos w=1u l=0.13u        $ recharge of 400 fF well inside the off phase
XM3   G    x    top  top  sg13_lv_pmos w=1u l=0.13u        $ boosted plate to gate
XM4   bot  G    IN   VSS  sg13_lv_nmos w=1u l=0.13u        $ input to the bottom plate
XM5   x    CK   bot  VSS  sg13_lv_nmos w=1u l=0.5u         $ turns XM3 on, beats XM6 but slowly, which keeps the time step
XM6   x    G    top  top  sg13_lv_pmos w=0.3u l=0.5u       $ holds XM3 off, weak
XM7   G    VDD  mid  VSS  sg13_lv_nmos w=0.6u l=0.13u      $ cascode keeps the pull-down within 1.6 V
XM8   mid  CKB  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u      $ gate pull-down

.ends integrator1_boot

* --------------------------------------------------------------------------
* One DAC unit, both sides: input sampling and reference selection
* --------------------------------------------------------------------------
.subckt integrator1_unit SEL P2DAC P2DACB GP GN INP INN VREFP VREFN TOPP TOPN VDD VSS
XSP   botp GP   INP  VSS  sg13_lv_nmos w=1u l=0.13u        $ bootstrapped, tracks 470 fF within a few ns
XSN   botn GN   INN  VSS  sg13_lv_nmos w=1u l=0.13u        $ matches XSP
XCP   TOPP botp cap_cmim w=17.7u l=17.7u                   $ 470 fF unit
XCN   TOPN botn cap_cmim w=17.7u l=17.7u                   $ matches XCP

* select inverter
XIP   selb SEL  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u      $ minimum, drives two gates
XIN   selb SEL  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u      $ minimum

* Each side picks its reference with an inverter running between VREFP and
* VREFN, so one device a reference is enough.
XRPP  refp selb VREFP VREFP sg13_lv_pmos w=2u l=0.13u      $ SEL high: P side on VREFP
XRPN  refp selb VREFN VSS   sg13_lv_nmos w=1u l=0.13u      $ SEL low: P side on VREFN
XRNP  refn SEL  VREFP VREFP sg13_lv_pmos w=2u l=0.13u      $ SEL low: N side on VREFP
XRNN  refn SEL  VREFN VSS   sg13_lv_nmos w=1u l=0.13u      $ SEL high: N side on VREFN

* DAC gates, CMOS for 0.3 V and 0.9 V
XGPN  botp P2DAC  refp VSS  sg13_lv_nmos w=1u l=0.13u      $ settles 470 fF in about 1 ns
XGPP  botp P2DACB refp VDD  sg13_lv_pmos w=2u l=0.13u      $ twice the NMOS for equal conduction
XGNN  botn P2DAC  refn VSS  sg13_lv_nmos w=1u l=0.13u      $ matches the P side
XGNP  botn P2DACB refn VDD  sg13_lv_pmos w=2u l=0.13u      $ matches XGPP
.ends integrator1_unit

* --------------------------------------------------------------------------
* OTA half: input device, folding sink, boosted cascode, PMOS source
* --------------------------------------------------------------------------
* The booster's output BOOST and the cascode gate GATE are joined by the
* OTA. They are separate ports so that the booster bench can open that
* loop on this subcircuit.
.subckt integrator1_half OUT IN TAIL CTL BOOST GATE VBP VBPC VDD VSS
XM    fold  IN    TAIL TAIL sg13_lv_pmos w=120u l=1.6u ng=12 $ W*L 192 um2 for 1/f noise
XMN   fold  CTL   VSS  VSS  sg13_lv_nmos w=48u l=4u ng=16    $ 40 uA, long for 1/f and output resistance
XMC   OUT   GATE  fold VSS  sg13_lv_nmos w=16u l=0.5u ng=2   $ 20 uA, small gate for a fast booster
XMA   BOOST fold  VSS  VSS  sg13_lv_nmos w=4u l=1u           $ booster, narrow for a fold node of 0.19 V to 0.35 V
XMB   BOOST VBP   VDD  VDD  sg13_lv_pmos w=8u l=2u           $ half PMOS unit, 2.5 uA
XCB   BOOST VSS   cap_cmim w=8.1u l=8.1u                  $ 100 fF sets the booster loop's unity gain below the fold pole
XMPC  OUT   VBPC  src  src  sg13_lv_pmos w=32u l=0.5u ng=4   $ 20 uA, low vdsat for the 0.75 V output
XMP   src   VBP   VDD  VDD  sg13_lv_pmos w=128u l=4u ng=16   $ four PMOS units stretched to l=4u for 1/f
.ends integrator1_half

* --------------------------------------------------------------------------
* OTA: PMOS-input folded cascode, boosted NMOS cascodes, SC CMFB
* --------------------------------------------------------------------------
.subckt integrator1_ota INP INN OUTP OUTN VCM P1 P1B P2 P2B RST VBP VBPC VBN VDD VSS

* tail and halves, INP folds into OUTN
XMT   tail VBP   VDD  VDD  sg13_lv_pmos w=128u l=2u ng=16  $ eight PMOS units, 40 uA for the DAC charge
XHN   OUTN INP tail ctl gn gn VBP VBPC VDD VSS integrator1_half
XHP   OUTP INN tail ctl gp gp VBP VBPC VDD VSS integrator1_half

* switched-capacitor CMFB, refreshed in P1
XCC1  ctl  OUTP cap_cmim w=5.8u l=5.8u                     $ 50 fF sense, weak so the CM step stays monotonic
XCC2  ctl  OUTN cap_cmim w=5.8u l=5.8u                     $ matches XCC1
XCS1  cma  cmb  cap_cmim w=5.8u l=5.8u                     $ equal to XCC1, halves the CM error each cycle
XCS2  cma  cmd  cap_cmim w=5.8u l=5.8u                     $ matches XCS1
XR1N  cmb  P1   VCM  VSS  sg13_lv_nmos w=1u l=0.13u        $ CMOS at mid-rail, wide for ss_cold
XR1P  cmb  P1B  VCM  VDD  sg13_lv_pmos w=2u l=0.13u        $ twice the NMOS
XR2N  cmd  P1   VCM  VSS  sg13_lv_nmos w=1u l=0.13u        $ matches XR1N
XR2P  cmd  P1B  VCM  VDD  sg13_lv_pmos w=2u l=0.13u        $ matches XR1P
XR3   cma  P1   VBN  VSS  sg13_lv_nmos w=0.3u l=0.13u      $ near 0.4 V, NMOS is enough
XS1N  cmb  P2   OUTP VSS  sg13_lv_nmos w=1u l=0.13u        $ CMOS at mid-rail, wide for ss_cold
XS1P  cmb  P2B  OUTP VDD  sg13_lv_pmos w=2u l=0.13u        $ twice the NMOS
XS2N  cmd  P2   OUTN VSS  sg13_lv_nmos w=1u l=0.13u        $ matches XS1N
XS2P  cmd  P2B  OUTN VDD  sg13_lv_pmos w=2u l=0.13u        $ matches XS1P
XS3   cma  P2   ctl  VSS  sg13_lv_nmos w=0.3u l=0.13u      $ near 0.4 V, NMOS is enough
XS4   ctl  RST  VBN  VSS  sg13_lv_nmos w=0.3u l=0.13u      $ reset: control on the sink replica

.ends integrator1_ota

* --------------------------------------------------------------------------
* Integrator
* --------------------------------------------------------------------------
.subckt integrator1 INP INN VREFP VREFN VCMI VCM SEL3 SEL2 SEL1 SEL0 P1 P1B P1D P1DB P2 P2B P2DAC
+ RST RSTB OUTP OUTN FBP FBN VBP VBPC VBN VDD VSS

* bootstrapped input switches, one bootstrap a side
XBP   INP  gp   P1D  P1DB VDD VSS integrator1_boot
XBN   INN  gn   P1D  P1DB VDD VSS integrator1_boot

* DAC gate ramps
* The reference switches turn on along a ramp of about 100 ns, so that
* ota1 can follow the charge. A hard edge kicked the virtual grounds and
* x1 as far as the final step, the other way, before ota1 slewed back.
XDP   p2dacb P2DAC VDD  VDD  sg13_lv_pmos w=1u l=0.13u     $ inverter for the ramp switches
XDN   p2dacb P2DAC VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u   $ half the PMOS
XRS1  rampsp VBP   VDD  VDD  sg13_lv_pmos w=8u l=2u        $ half PMOS unit, 2.5 uA charges the NMOS gates
XRW1  dacn   p2dacb rampsp VDD sg13_lv_pmos w=1u l=0.13u   $ starts the rise
XRD1  dacn   p2dacb VSS  VSS  sg13_lv_nmos w=1u l=0.13u    $ fast turn-off at the P2DAC fall
XCR1  dacn   VSS   cap_cmim w=11.5u l=11.5u                $ 200 fF, 1.2 V in about 100 ns at 2.5 uA
XRS2  rampsn VBN   VSS  VSS  sg13_lv_nmos w=3u l=4u        $ sink replica, 2.5 uA discharges the PMOS gates
XRW2  dacp   P2DAC rampsn VSS  sg13_lv_nmos w=1u l=0.13u   $ starts the fall
XRU2  dacp   P2DAC VDD  VDD  sg13_lv_pmos w=2u l=0.13u     $ fast turn-off at the P2DAC fall
XCR2  dacp   VSS   cap_cmim w=11.5u l=11.5u                $ matches XCR1

* four DAC units, Cs1 = 4 x 470 fF a side
XU0   SEL0 dacn dacp gp gn INP INN VREFP VREFN topp topn VDD VSS integrator1_unit
XU1   SEL1 dacn dacp gp gn INP INN VREFP VREFN topp topn VDD VSS integrator1_unit
XU2   SEL2 dacn dacp gp gn INP INN VREFP VREFN topp topn VDD VSS integrator1_unit
XU3   SEL3 dacn dacp gp gn INP INN VREFP VREFN topp topn VDD VSS integrator1_unit

* top plates: VCMI in P1, virtual ground in P2
XTP1  topp P1   VCMI VSS  sg13_lv_nmos w=1u l=0.13u        $ about 1 kohm, charge injection small
XTN1  topn P1   VCMI VSS  sg13_lv_nmos w=1u l=0.13u        $ matches XTP1
XTP2  topp P2   vgp  VSS  sg13_lv_nmos w=2u l=0.13u        $ 0.5 kohm in the integrating path
XTN2  topn P2   vgn  VSS  sg13_lv_nmos w=2u l=0.13u        $ matches XTP2

* integrating capacitors, 7 units a side
XCIP0 vgp FBP cap_cmim w=17.7u l=17.7u                     $ 470 fF unit, k1 = 4/7
XCIP1 vgp FBP cap_cmim w=17.7u l=17.7u                     $ unit
XCIP2 vgp FBP cap_cmim w=17.7u l=17.7u                     $ unit
XCIP3 vgp FBP cap_cmim w=17.7u l=17.7u                     $ unit
XCIP4 vgp FBP cap_cmim w=17.7u l=17.7u                     $ unit
XCIP5 vgp FBP cap_cmim w=17.7u l=17.7u                     $ unit
XCIP6 vgp FBP cap_cmim w=17.7u l=17.7u                     $ unit
XCIN0 vgn FBN cap_cmim w=17.7u l=17.7u                     $ unit
XCIN1 vgn FBN cap_cmim w=17.7u l=17.7u                     $ unit
XCIN2 vgn FBN cap_cmim w=17.7u l=17.7u                     $ unit
XCIN3 vgn FBN cap_cmim w=17.7u l=17.7u                     $ unit
XCIN4 vgn FBN cap_cmim w=17.7u l=17.7u                     $ unit
XCIN5 vgn FBN cap_cmim w=17.7u l=17.7u                     $ unit
XCIN6 vgn FBN cap_cmim w=17.7u l=17.7u                     $ unit

* differential reset
* The outputs go to VCM, not only to each other, so the CMFB sense
* capacitors start the first cycle after reset already charged right.
XRO1  OUTP RST  VCM  VSS  sg13_lv_nmos w=2u l=0.13u        $ output to VCM, wide for mid-rail at ss_cold
XRO2  OUTP RSTB VCM  VDD  sg13_lv_pmos w=4u l=0.13u        $ twice the NMOS
XRO3  OUTN RST  VCM  VSS  sg13_lv_nmos w=2u l=0.13u        $ matches XRO1
XRO4  OUTN RSTB VCM  VDD  sg13_lv_pmos w=4u l=0.13u        $ matches XRO2
XRVP  vgp  RST  VCMI VSS  sg13_lv_nmos w=0.5u l=0.13u      $ virtual grounds to VCMI, 0.3 V needs no PMOS
XRVN  vgn  RST  VCMI VSS  sg13_lv_nmos w=0.5u l=0.13u      $ matches XRVP

* amplifier, vgp on the inverting input so OUTP follows INP
XA    vgn vgp OUTP OUTN VCM P1 P1B P2 P2B RST VBP VBPC VBN VDD VSS integrator1_ota

* output load in p2
XCL   OUTP OUTN cap_cmim w=26u l=26u                       $ 1 pF across x1 holds it while ota1 takes up the DAC charge

* local supply decoupling for the switch drivers and bootstraps
XCD   VDD  VSS  cap_cmim w=26u l=26u                       $ 1 pF

* bias decoupling, so that ota1's edges stay off ota2's bias lines
XCBP  VBP  VDD  cap_cmim w=26u l=26u                       $ 1 pF
XCBC  VBPC VDD  cap_cmim w=26u l=26u                       $ 1 pF
XCBN  VBN  VSS  cap_cmim w=26u l=26u                       $ 1 pF

.ends integrator1
