* ==========================================================================
* ladder.sp  rppd threshold ladder for the flash
* ==========================================================================
.subckt ladder VREFP VREFN TP3 TP1 TN1 TN3 VSS
* 29 equal units of about 2.07 kohm carry 10 uA from VREFP to VREFN. The end
* segments hold 13 units each, so the taps sit at VCM +- aD/8 and +- 3aD/8
* with a = 2/(13 + 1.5) = 0.138.

* Upper end segment
XRU1 VREFP upper1 VSS rppd w=2u l=15.7u   $ 2 um wide for matching
XRU2 upper1 upper2 VSS rppd w=2u l=15.7u
XRU3 upper2 upper3 VSS rppd w=2u l=15.7u
XRU4 upper3 upper4 VSS rppd w=2u l=15.7u
XRU5 upper4 upper5 VSS rppd w=2u l=15.7u
XRU6 upper5 upper6 VSS rppd w=2u l=15.7u
XRU7 upper6 upper7 VSS rppd w=2u l=15.7u
XRU8 upper7 upper8 VSS rppd w=2u l=15.7u
XRU9 upper8 upper9 VSS rppd w=2u l=15.7u
XRU10 upper9 upper10 VSS rppd w=2u l=15.7u
XRU11 upper10 upper11 VSS rppd w=2u l=15.7u
XRU12 upper11 upper12 VSS rppd w=2u l=15.7u
XRU13 upper12 TP3 VSS rppd w=2u l=15.7u

* Middle units
XRM1 TP3 TP1 VSS rppd w=2u l=15.7u
XRM2 TP1 TN1 VSS rppd w=2u l=15.7u
XRM3 TN1 TN3 VSS rppd w=2u l=15.7u

* Lower end segment
XRL1 TN3 lower1 VSS rppd w=2u l=15.7u
XRL2 lower1 lower2 VSS rppd w=2u l=15.7u
XRL3 lower2 lower3 VSS rppd w=2u l=15.7u
XRL4 lower3 lower4 VSS rppd w=2u l=15.7u
XRL5 lower4 lower5 VSS rppd w=2u l=15.7u
XRL6 lower5 lower6 VSS rppd w=2u l=15.7u
XRL7 lower6 lower7 VSS rppd w=2u l=15.7u
XRL8 lower7 lower8 VSS rppd w=2u l=15.7u
XRL9 lower8 lower9 VSS rppd w=2u l=15.7u
XRL10 lower9 lower10 VSS rppd w=2u l=15.7u
XRL11 lower10 lower11 VSS rppd w=2u l=15.7u
XRL12 lower11 lower12 VSS rppd w=2u l=15.7u
XRL13 lower12 VREFN VSS rppd w=2u l=15.7u

* Tap decoupling
XCP3 TP3 VSS cap_cmim w=26u l=26u                      $ 1 pF takes the hold capacitor charge
XCP1 TP1 VSS cap_cmim w=26u l=26u
XCN1 TN1 VSS cap_cmim w=26u l=26u
XCN3 TN3 VSS cap_cmim w=26u l=26u
.ends ladder
