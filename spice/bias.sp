* ==========================================================================
* bias.sp  current mirrors and cascode biases for both OTAs
* ==========================================================================
* The PMOS unit (w=16u l=2u) carries 5 uA at VBP, and the OTA tails, sources
* and booster loads are built from it. VBN comes from a replica of the OTA
* sinks at 2.5 uA and is also the CMFB reference.

.subckt bias IBIAS VBP VBPC VBN VDD VSS

* pin diodes and cascoded copy to the PMOS reference
XMN0  IBIAS IBIAS pinlow VSS sg13_lv_nmos w=6u l=2u ng=2  $ unit, stacked so the copy sees equal drain voltage
XMN1  pinlow pinlow VSS VSS  sg13_lv_nmos w=6u l=2u ng=2  $ unit, 5 uA from the pin
XMN2  copy  pinlow VSS  VSS  sg13_lv_nmos w=6u l=2u ng=2  $ unit, copies 5 uA
XMN3  VBP   IBIAS  copy VSS  sg13_lv_nmos w=6u l=2u ng=2  $ cascode, matches XMN0
XMP0  VBP   VBP   VDD  VDD  sg13_lv_pmos w=16u l=2u ng=2  $ PMOS unit diode

* NMOS sink reference, kept off the pin
XMP1  VBN   VBP   VDD  VDD  sg13_lv_pmos w=8u l=2u        $ half unit, 2.5 uA
XMN4  VBN   VBN   VSS  VSS  sg13_lv_nmos w=3u l=4u        $ sink replica at 2.5 uA, CMFB reference

* PMOS cascode bias, self-cascode at 1.25 uA
XMN5  VBPC  VBN   VSS  VSS  sg13_lv_nmos w=1.5u l=4u      $ half of XMN4, 1.25 uA
XMP3  psrc  VBPC  VDD  VDD  sg13_lv_pmos w=0.6u l=2u      $ sets the source drain replica near 0.18 V
XMP4  VBPC  VBPC  psrc psrc sg13_lv_pmos w=2u l=0.5u      $ cascode replica at 1.25 uA

* wire estimate
C1 VBP  VSS 10f
C2 VBPC VSS 10f
C3 VBN  VSS 10f

.ends bias
