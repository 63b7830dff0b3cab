* ==========================================================================
* flash.sp  five-level flash quantizer, ladder and four comparators
* ==========================================================================
.subckt flash SUMP SUMN VREFP VREFN LATCH T3 T2 T1 T0 VDD VSS
XLADDER VREFP VREFN TP3 TP1 TN1 TN3 VSS ladder

* Thresholds -3aD/4, -aD/4, +aD/4, +3aD/4
XC0 SUMP SUMN TN3 TP3 LATCH T0 T0B VDD VSS comparator
XC1 SUMP SUMN TN1 TP1 LATCH T1 T1B VDD VSS comparator
XC2 SUMP SUMN TP1 TN1 LATCH T2 T2B VDD VSS comparator
XC3 SUMP SUMN TP3 TN3 LATCH T3 T3B VDD VSS comparator

* Wire estimates
CSUMP SUMP VSS 5f                                        $ wire estimate
CSUMN SUMN VSS 5f                                        $ wire estimate
CLATCH LATCH VSS 10f                                     $ wire estimate
.ends flash
