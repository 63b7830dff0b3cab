* ==========================================================================
* flash.sp  five-level flash quantizer, ladder and four comparators
* ==========================================================================
.subckt flash SUMP SUMN VREFP VREFN LATCH T3 T2 T1 T0 VDD VSS
XLADDER VREFP VREFN TP3 TP1 TN1 TN3 VSS ladder

* Comparator clock buffers
* One set serves all four comparators, each stage four times the width
* it had inside one comparator, so the edges keep their timing.
XMLP latchb LATCH VDD VDD sg13_lv_pmos w=4u l=0.13u         $ light load on the LATCH line
XMLN latchb LATCH VSS VSS sg13_lv_nmos w=2u l=0.13u
XMCP clock latchb VDD VDD sg13_lv_pmos w=8u l=0.13u         $ eight tails and hold switches
XMCN clock latchb VSS VSS sg13_lv_nmos w=4u l=0.13u
XMDP settle clock VDD VDD sg13_lv_pmos w=4u l=0.13u         $ fast reset
XMDN settle clock starve VSS sg13_lv_nmos w=2u l=0.13u
XMDL starve VDD VSS VSS sg13_lv_nmos w=1.2u l=4u            $ starved fall sets the settling window
XMQP release settle VDD VDD sg13_lv_pmos w=4u l=0.13u
XMQN release settle VSS VSS sg13_lv_nmos w=2u l=0.13u

* Thresholds -3aD/4, -aD/4, +aD/4, +3aD/4
XC0 SUMP SUMN TN3 TP3 latchb clock settle release T0 T0B VDD VSS comparator
XC1 SUMP SUMN TN1 TP1 latchb clock settle release T1 T1B VDD VSS comparator
XC2 SUMP SUMN TP1 TN1 latchb clock settle release T2 T2B VDD VSS comparator
XC3 SUMP SUMN TP3 TN3 latchb clock settle release T3 T3B VDD VSS comparator

* Wire estimates
CSUMP SUMP VSS 5f                                        $ wire estimate
CSUMN SUMN VSS 5f                                        $ wire estimate
CLATCH LATCH VSS 10f                                     $ wire estimate
CLATCHB latchb VSS 4f                                    $ runs past four comparators
CCLOCK clock VSS 8f                                      $ runs past four comparators
CSETTLE settle VSS 4f                                    $ runs past four comparators
CRELEASE release VSS 4f                                  $ runs past four comparators
.ends flash
