* ==========================================================================
* ladder.sp  rppd threshold ladder for the flash
* ==========================================================================
.subckt ladder VREFP VREFN TP3 TP1 TN1 TN3 VSS
* 29 units of about 2.07 kohm carry 10 uA from VREFP to VREFN. Each end
* segment is one rppd of 13 units, so the taps sit at VCM +- aD/8 and
* +- 3aD/8 with a = 2/(13 + 1.5) = 0.138.

* End segments
* Thirteen units in series left twelve inner nodes carrying only the
* resistor model's own capacitance, and the operating point at ss_cold
* failed gmin stepping with a singular matrix at one of them. One long
* device has no inner node. Its 207.35 um holds 13.00 units within 0.05 %
* at tt, ss_cold and ff_hot, since only its two contacts differ from the
* 26 of thirteen units.
XRU VREFP TP3 VSS rppd w=2u l=207.35u                  $ 13 units, 2 um wide for matching
XRL TN3 VREFN VSS rppd w=2u l=207.35u                  $ matches XRU

* Middle units
XRM1 TP3 TP1 VSS rppd w=2u l=15.7u                     $ 2 um wide for matching
XRM2 TP1 TN1 VSS rppd w=2u l=15.7u
XRM3 TN1 TN3 VSS rppd w=2u l=15.7u

* Tap decoupling
XCP3 TP3 VSS cap_cmim w=26u l=26u                      $ 1 pF takes the hold capacitor charge
XCP1 TP1 VSS cap_cmim w=26u l=26u
XCN1 TN1 VSS cap_cmim w=26u l=26u
XCN3 TN3 VSS cap_cmim w=26u l=26u

* Wire estimates
* Plate and wiring parasitics of the undrawn capacitors are estimated at
* the 40 aF/um of MIM perimeter of the SG13G2 Process Specification
* (section 2.12), 4.2 fF for each 104 um edge, with the wire to two
* comparators. The bottom plates sit on VSS.
CWTP3 TP3 VSS 5f
CWTP1 TP1 VSS 5f
CWTN1 TN1 VSS 5f
CWTN3 TN3 VSS 5f
.ends ladder
