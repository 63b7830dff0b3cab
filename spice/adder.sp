* ==========================================================================
* adder.sp  passive charge-sharing adder with bootstrapped input
* ==========================================================================

* Bootstrapped NMOS switch, on while CK is high
.subckt adder_boot IN OUT CK CKB VDD VSS
XMSW  IN      gate  OUT     VSS   sg13_lv_nmos w=2u l=0.13u    $ plate settles within the comparator window
XMIN  IN      gate  plate   VSS   sg13_lv_nmos w=0.5u l=0.13u  $ lifts the plate to IN
XMBOT plate   CKB   VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u  $ plate to ground while off
XMCHG VDD     gate  boost   boost sg13_lv_pmos w=0.5u l=0.13u  $ recharge, well on the boosted node
XMTOP gate    pass  boost   boost sg13_lv_pmos w=0.5u l=0.13u  $ boosted node to the gate
XMPUP pass    CK    VDD     VDD   sg13_lv_pmos w=0.3u l=0.13u  $ holds the pass gate high while off
XMPDN pass    CK    plate   VSS   sg13_lv_nmos w=0.3u l=0.13u  $ pass gate follows the plate
XMCAS gate    VDD   cascode VSS   sg13_lv_nmos w=0.5u l=0.13u  $ cascode keeps VDS under 1.6 V
XMOFF cascode CKB   VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u  $ gate pull-down
XCB   boost   plate cap_cmim w=5.77u l=5.77u                   $ 50 fF against about 9 fF on the gate
CGATE gate    VSS   2f                                         $ wire estimate
CPASS pass    VSS   1f
CCAS  cascode VSS   1f
.ends adder_boot

* CMOS switch
.subckt adder_switch A B ON ONB VDD VSS w=8u
XMN A ON  B VSS sg13_lv_nmos w={w} l=0.13u
XMP A ONB B VDD sg13_lv_pmos w={w} l=0.13u
.ends adder_switch

.subckt adder INP INN X1P X1N X2P X2N VCM P1 P1B P1D P1DB P2 P2B SUMP SUMN VDD VSS
* The plates follow u, x1 and x2 whenever P2 is low, so they stay driven
* through the comparator decision that follows the P1 fall. P1 and P1D
* are not used.

* P side capacitors, 4 : 14 : 7 units of 50 fF
* Each unit's bottom plate (Metal5) carries about 0.4 fF to the substrate
* (12 aF/um2) and about 0.3 fF of wiring, in the plate estimates below.
XCUP1 SUMP plate_up cap_cmim w=5.77u l=5.77u
XCUP2 SUMP plate_up cap_cmim w=5.77u l=5.77u
XCUP3 SUMP plate_up cap_cmim w=5.77u l=5.77u
XCUP4 SUMP plate_up cap_cmim w=5.77u l=5.77u
XCX1P1 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P2 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P3 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P4 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P5 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P6 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P7 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P8 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P9 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P10 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P11 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P12 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P13 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX1P14 SUMP plate_x1p cap_cmim w=5.77u l=5.77u
XCX2P1 SUMP plate_x2p cap_cmim w=5.77u l=5.77u
XCX2P2 SUMP plate_x2p cap_cmim w=5.77u l=5.77u
XCX2P3 SUMP plate_x2p cap_cmim w=5.77u l=5.77u
XCX2P4 SUMP plate_x2p cap_cmim w=5.77u l=5.77u
XCX2P5 SUMP plate_x2p cap_cmim w=5.77u l=5.77u
XCX2P6 SUMP plate_x2p cap_cmim w=5.77u l=5.77u
XCX2P7 SUMP plate_x2p cap_cmim w=5.77u l=5.77u

* P side switches
XBOOTP INP plate_up P2B P2 VDD VSS adder_boot
XSX1P X1P plate_x1p P2B P2 VDD VSS adder_switch w=24u    $ 0.7 pF plate, settles within the comparator window
XSX2P X2P plate_x2p P2B P2 VDD VSS adder_switch w=12u    $ 0.35 pF plate, settles within the comparator window
XRUP plate_up VCM P2 P2B VDD VSS adder_switch w=2u       $ reset, 0.2 pF in P2
XRX1P plate_x1p VCM P2 P2B VDD VSS adder_switch w=4u     $ reset, 0.7 pF in P2
XRX2P plate_x2p VCM P2 P2B VDD VSS adder_switch w=2u     $ reset, 0.35 pF in P2
XRSP SUMP VCM P2 P2B VDD VSS adder_switch w=2u         $ reset, small junction on the sum
CWP   SUMP      VSS 10f                                $ wire estimate
CWUP  plate_up  VSS 3f                                 $ four bottom plates and wiring
CWXP  plate_x1p VSS 10f                                $ fourteen bottom plates and wiring
CWYP  plate_x2p VSS 5f                                 $ seven bottom plates and wiring

* N side capacitors, 4 : 14 : 7 units of 50 fF
XCUN1 SUMN plate_un cap_cmim w=5.77u l=5.77u
XCUN2 SUMN plate_un cap_cmim w=5.77u l=5.77u
XCUN3 SUMN plate_un cap_cmim w=5.77u l=5.77u
XCUN4 SUMN plate_un cap_cmim w=5.77u l=5.77u
XCX1N1 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N2 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N3 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N4 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N5 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N6 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N7 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N8 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N9 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N10 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N11 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N12 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N13 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX1N14 SUMN plate_x1n cap_cmim w=5.77u l=5.77u
XCX2N1 SUMN plate_x2n cap_cmim w=5.77u l=5.77u
XCX2N2 SUMN plate_x2n cap_cmim w=5.77u l=5.77u
XCX2N3 SUMN plate_x2n cap_cmim w=5.77u l=5.77u
XCX2N4 SUMN plate_x2n cap_cmim w=5.77u l=5.77u
XCX2N5 SUMN plate_x2n cap_cmim w=5.77u l=5.77u
XCX2N6 SUMN plate_x2n cap_cmim w=5.77u l=5.77u
XCX2N7 SUMN plate_x2n cap_cmim w=5.77u l=5.77u

* N side switches
XBOOTN INN plate_un P2B P2 VDD VSS adder_boot
XSX1N X1N plate_x1n P2B P2 VDD VSS adder_switch w=24u    $ 0.7 pF plate, settles within the comparator window
XSX2N X2N plate_x2n P2B P2 VDD VSS adder_switch w=12u    $ 0.35 pF plate, settles within the comparator window
XRUN plate_un VCM P2 P2B VDD VSS adder_switch w=2u       $ reset, 0.2 pF in P2
XRX1N plate_x1n VCM P2 P2B VDD VSS adder_switch w=4u     $ reset, 0.7 pF in P2
XRX2N plate_x2n VCM P2 P2B VDD VSS adder_switch w=2u     $ reset, 0.35 pF in P2
XRSN SUMN VCM P2 P2B VDD VSS adder_switch w=2u         $ reset, small junction on the sum
CWN   SUMN      VSS 10f                                $ wire estimate
CWUN  plate_un  VSS 3f                                 $ four bottom plates and wiring
CWXN  plate_x1n VSS 10f                                $ fourteen bottom plates and wiring
CWYN  plate_x2n VSS 5f                                 $ seven bottom plates and wiring
.ends adder
