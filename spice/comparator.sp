* ==========================================================================
* comparator.sp  double-tail latch comparator with threshold pair
* ==========================================================================
.subckt comparator INP INN REFP REFN LATCHB CLOCK SETTLE RELEASE OUT OUTB VDD VSS

* Threshold hold
* The summing node floats while the comparator evaluates, and the pair's
* gate charge pulls it by about a fifth. The threshold is held on a
* capacitor of the same size per gate, so both pairs lose the same share.
XMHP REFP LATCHB refp_hold VSS sg13_lv_nmos w=1u l=0.13u  $ samples the tap during reset
XMGP REFP CLOCK refp_hold VDD sg13_lv_pmos w=1u l=0.13u   $ mid-rail at ss_cold
XMHN REFN LATCHB refn_hold VSS sg13_lv_nmos w=1u l=0.13u  $ samples the tap during reset
XMGN REFN CLOCK refn_hold VDD sg13_lv_pmos w=1u l=0.13u   $ mid-rail at ss_cold
XCHP refp_hold VSS cap_cmim w=14.8u l=14.8u               $ a quarter of the adder node
XCHN refn_hold VSS cap_cmim w=14.8u l=14.8u

* First stage
* The tails turn on at the LATCH rise and the pairs conduct into the
* precharged drains for the settling window, so that the summing node and
* the hold capacitors take up the gate charge before the drains are released.
XMS1 dnlow INP tails VSS sg13_lv_nmos w=16u l=0.6u          $ area for offset, NMOS for 0.6 V input
XMS2 dplow INN tails VSS sg13_lv_nmos w=16u l=0.6u          $ area for offset, NMOS for 0.6 V input
XMR1 dplow refp_hold tailr VSS sg13_lv_nmos w=16u l=0.6u    $ matches the signal pair
XMR2 dnlow refn_hold tailr VSS sg13_lv_nmos w=16u l=0.6u    $ matches the signal pair
XMTS tails CLOCK VSS VSS sg13_lv_nmos w=1u l=1u             $ own tail, keeps the pairs apart
XMTR tailr CLOCK VSS VSS sg13_lv_nmos w=1u l=1u             $ own tail, keeps the pairs apart
XMKN dn VDD dnlow VSS sg13_lv_nmos w=4u l=0.13u             $ cascode keeps the pairs saturated
XMKP dp VDD dplow VSS sg13_lv_nmos w=4u l=0.13u             $ cascode keeps the pairs saturated
XMPN dn RELEASE VDD VDD sg13_lv_pmos w=2u l=0.13u           $ holds the drains high while settling
XMPP dp RELEASE VDD VDD sg13_lv_pmos w=2u l=0.13u           $ holds the drains high while settling

* Second stage latch
XMRN set dn VSS VSS sg13_lv_nmos w=4u l=1u                  $ area for offset after first-stage gain
XMRP reset dp VSS VSS sg13_lv_nmos w=4u l=1u                $ area for offset after first-stage gain
XMNN set reset VSS VSS sg13_lv_nmos w=2u l=0.5u             $ regeneration, area for offset
XMNP reset set VSS VSS sg13_lv_nmos w=2u l=0.5u             $ regeneration, area for offset
XMPS set reset tail2 VDD sg13_lv_pmos w=4u l=0.5u           $ regeneration, area for offset
XMPR reset set tail2 VDD sg13_lv_pmos w=4u l=0.5u           $ regeneration, area for offset
XMT2 tail2 SETTLE VDD VDD sg13_lv_pmos w=4u l=0.13u         $ decision within 5 ns at ss_cold

* Output hold latch
XMIS setb set VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ buffer keeps the latch load state-free
XMJS setb set VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIR resetb reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u       $ buffer keeps the latch load state-free
XMJR resetb reset VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA1 OUT setb VDD VDD sg13_lv_pmos w=1u l=0.13u             $ NAND, drives 20 fF and a bridge
XMA2 OUT OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMA3 OUT setb stackset VSS sg13_lv_nmos w=1u l=0.13u
XMA4 stackset OUTB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMB1 OUTB resetb VDD VDD sg13_lv_pmos w=1u l=0.13u          $ NAND, drives 20 fF and a bridge
XMB2 OUTB OUT VDD VDD sg13_lv_pmos w=1u l=0.13u
XMB3 OUTB resetb stackreset VSS sg13_lv_nmos w=1u l=0.13u
XMB4 stackreset OUT VSS VSS sg13_lv_nmos w=1u l=0.13u

* Wire estimates
* Every inner node carries a little capacitance, which ngspice also needs
* to keep its time step under control at the clock edges. The clock lines
* are the flash's. Plate and wiring parasitics of the undrawn hold
* capacitors are estimated at the 40 aF/um of MIM perimeter of the SG13G2
* Process Specification (section 2.12), 2.4 fF for each 59 um edge, with
* the wire to the pair. The bottom plates sit on VSS.
CWHOLDP refp_hold VSS 3f
CWHOLDN refn_hold VSS 3f
CWTAILS tails VSS 1f
CWTAILR tailr VSS 1f
CWDN dn VSS 2f
CWDP dp VSS 2f
CWSET set VSS 1f
CWRESET reset VSS 1f
CWTAIL2 tail2 VSS 1f
CWOUT OUT VSS 2f
CWOUTB OUTB VSS 2f
.ends comparator
