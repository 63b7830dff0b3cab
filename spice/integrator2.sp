* ==========================================================================
* integrator2.sp  second integrator, unity gain from the first
* ==========================================================================

* --------------------------------------------------------------------------
* OTA half: the first OTA's half at 3.75 uA a side
* --------------------------------------------------------------------------
* BOOST and GATE are joined by the OTA, and are separate ports for the
* booster bench.
.subckt integrator2_half OUT IN TAIL CTL BOOST GATE VBP VBPC VDD VSS
XM    fold  IN    TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=2   $ weak inversion, small gate for the feedback factor
XMN   fold  CTL   VSS  VSS  sg13_lv_nmos w=9u l=4u ng=3      $ 7.5 uA, density of the VBN replica
XMC   OUT   GATE  fold VSS  sg13_lv_nmos w=3u l=0.5u         $ 3.75 uA, density of the first OTA
XMA   BOOST fold  VSS  VSS  sg13_lv_nmos w=2u l=1u           $ booster, density of the first OTA's
XMB   BOOST VBP   VDD  VDD  sg13_lv_pmos w=4u l=2u           $ quarter PMOS unit, 1.25 uA
XCB   BOOST VSS   cap_cmim w=8.1u l=8.1u                  $ 100 fF sets the booster loop's unity gain below the fold pole
XMPC  OUT   VBPC  src  src  sg13_lv_pmos w=6u l=0.5u         $ 3.75 uA, density of the first OTA, so VBPC fits
XMP   src   VBP   VDD  VDD  sg13_lv_pmos w=12u l=2u ng=2     $ 0.75 PMOS unit, 3.75 uA
.ends integrator2_half

* --------------------------------------------------------------------------
* OTA: the first OTA's topology at 7.5 uA tail, 17.5 uA in all
* --------------------------------------------------------------------------
.subckt integrator2_ota INP INN OUTP OUTN VCM P1 P1B P2 P2B RST VBP VBPC VBN VDD VSS

* tail and halves, INP folds into OUTN
XMT   tail VBP   VDD  VDD  sg13_lv_pmos w=24u l=2u ng=3    $ 1.5 PMOS units, 7.5 uA
XHN   OUTN INP tail ctl gn gn VBP VBPC VDD VSS integrator2_half
XHP   OUTP INN tail ctl gp gp VBP VBPC VDD VSS integrator2_half

* switched-capacitor CMFB, refreshed in P1
XCC1  ctl  OUTP cap_cmim w=5.8u l=5.8u                     $ 50 fF sense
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

* wire estimate
C1 OUTP VSS 3f
C2 OUTN VSS 3f
C3 ctl  VSS 3f
.ends integrator2_ota

* --------------------------------------------------------------------------
* Integrator
* --------------------------------------------------------------------------
.subckt integrator2 INP INN VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB OUTP OUTN FBP FBN
+ VBP VBPC VBN VDD VSS

* sampling capacitors, 2 x 125 fF a side
XCSP0 topp botp cap_cmim w=9.13u l=9.13u                   $ 125 fF unit
XCSP1 topp botp cap_cmim w=9.13u l=9.13u                   $ unit
XCSN0 topn botn cap_cmim w=9.13u l=9.13u                   $ unit
XCSN1 topn botn cap_cmim w=9.13u l=9.13u                   $ unit

* bottom plates: input in P1D, VCM in P2D
XIPN  botp P1D  INP  VSS  sg13_lv_nmos w=2u l=0.13u        $ wide: mid-rail at 1.08 V and -40 C leaves 0.1 V of overdrive
XIPP  botp P1DB INP  VDD  sg13_lv_pmos w=4u l=0.13u        $ twice the NMOS
XINN  botn P1D  INN  VSS  sg13_lv_nmos w=2u l=0.13u        $ matches XIPN
XINP  botn P1DB INN  VDD  sg13_lv_pmos w=4u l=0.13u        $ matches XIPP
XCPN  botp P2D  VCM  VSS  sg13_lv_nmos w=2u l=0.13u        $ as XIPN, VCM is mid-rail too
XCPP  botp P2DB VCM  VDD  sg13_lv_pmos w=4u l=0.13u        $ twice the NMOS
XCNN  botn P2D  VCM  VSS  sg13_lv_nmos w=2u l=0.13u        $ matches XCPN
XCNP  botn P2DB VCM  VDD  sg13_lv_pmos w=4u l=0.13u        $ matches XCPP

* top plates: VCMI in P1, virtual ground in P2
XTP1  topp P1   VCMI VSS  sg13_lv_nmos w=0.5u l=0.13u      $ small for low charge injection
XTN1  topn P1   VCMI VSS  sg13_lv_nmos w=0.5u l=0.13u      $ matches XTP1
XTP2  topp P2   vgp  VSS  sg13_lv_nmos w=0.5u l=0.13u      $ 0.3 V, strong enough for 250 fF
XTN2  topn P2   vgn  VSS  sg13_lv_nmos w=0.5u l=0.13u      $ matches XTP2

* integrating capacitors, 2 x 125 fF a side
XCIP0 vgp FBP cap_cmim w=9.13u l=9.13u                     $ 125 fF unit, unity gain
XCIP1 vgp FBP cap_cmim w=9.13u l=9.13u                     $ unit
XCIN0 vgn FBN cap_cmim w=9.13u l=9.13u                     $ unit
XCIN1 vgn FBN cap_cmim w=9.13u l=9.13u                     $ unit

* differential reset
* The outputs go to VCM, not only to each other, so the CMFB sense
* capacitors start the first cycle after reset already charged right.
XRO1  OUTP RST  VCM  VSS  sg13_lv_nmos w=1u l=0.13u        $ output to VCM, wide for mid-rail at ss_cold
XRO2  OUTP RSTB VCM  VDD  sg13_lv_pmos w=2u l=0.13u        $ twice the NMOS
XRO3  OUTN RST  VCM  VSS  sg13_lv_nmos w=1u l=0.13u        $ matches XRO1
XRO4  OUTN RSTB VCM  VDD  sg13_lv_pmos w=2u l=0.13u        $ matches XRO2
XRVP  vgp  RST  VCMI VSS  sg13_lv_nmos w=0.3u l=0.13u      $ virtual grounds to VCMI
XRVN  vgn  RST  VCMI VSS  sg13_lv_nmos w=0.3u l=0.13u      $ matches XRVP

* amplifier, vgp on the inverting input so OUTP follows INP
XA    vgn vgp OUTP OUTN VCM P1 P1B P2 P2B RST VBP VBPC VBN VDD VSS integrator2_ota

* local supply decoupling for the switch drivers
XCD   VDD  VSS  cap_cmim w=18u l=18u                       $ 0.5 pF

* bias decoupling, so that ota1's edges stay off ota2's bias lines
XCBP  VBP  VDD  cap_cmim w=18u l=18u                       $ 0.5 pF
XCBC  VBPC VDD  cap_cmim w=18u l=18u                       $ 0.5 pF
XCBN  VBN  VSS  cap_cmim w=18u l=18u                       $ 0.5 pF

* Wire estimate
* A MIM's bottom plate (Metal5) sees about 12 aF/um2 to the substrate, the
* series of the area capacitances from Metal5 down to the substrate, so
* each 125 fF unit carries 1 fF there; each plate net gets 1 fF of wiring
* a unit on top. Bottom plates are on botp, botn, FBP and FBN.
C1 vgp  VSS 3f
C2 vgn  VSS 3f
C3 topp VSS 3f
C4 topn VSS 3f
C5 FBP  VSS 7f
C6 FBN  VSS 7f
C7 botp VSS 4f
C8 botn VSS 4f
.ends integrator2
