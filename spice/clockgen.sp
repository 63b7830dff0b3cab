* ==========================================================================
* clockgen.sp  non-overlapping clock phases with delayed copies
* ==========================================================================

* Inverter
.subckt clockgen_inv IN OUT VDD VSS wn=0.5u wp=1u
XMN OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends clockgen_inv

* Delay stage
* A long-channel inverter gives about 1.5 ns to 3 ns a stage with its own
* gate load. Delays are built from these and never from an rppd RC into a
* gate: the slow RC ramp stopped whole-modulator runs with 'timestep too
* small' at the trip point.
.subckt clockgen_slow IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=3u               $ long channel sets the delay
XMP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=2u               $ rise near fall at tt
.ends clockgen_slow

* Two-input NOR
.subckt clockgen_nor2 A B OUT VDD VSS
XMNA OUT A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB OUT B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPA stack A VDD VDD sg13_lv_pmos w=1.2u l=0.13u          $ four times the NMOS, series pair
XMPB OUT B stack VDD sg13_lv_pmos w=1.2u l=0.13u
.ends clockgen_nor2

* Two-input NAND
.subckt clockgen_nand2 A B OUT VDD VSS
XMPA OUT A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB OUT B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA OUT A stack VSS sg13_lv_nmos w=0.6u l=0.13u          $ twice minimum, series pair
XMNB stack B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends clockgen_nand2

.subckt clockgen CLK RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB P2DAC LATCH RST RSTB VDD VSS

* Clock input
XICB CLK  clkb VDD VSS clockgen_inv
XICK clkb clki VDD VSS clockgen_inv

* Non-overlap latch
* Each phase waits for the other's delayed copy, two slow stages after it,
* so P1 rises only after P2D has fallen, and back.
XNA clkb p2wait p1set VDD VSS clockgen_nor2
XNB clki p1wait p2set VDD VSS clockgen_nor2

* Phase 1
XA1  p1set  p1b_i  VDD VSS clockgen_inv
XDP1 p1b_i  P1     VDD VSS clockgen_inv wn=2u wp=4u        $ 100 fF of switch gates
XDQ1 P1     P1B    VDD VSS clockgen_inv wn=1u wp=2u
XA2  p1set  p1s1   VDD VSS clockgen_slow                   $ P1D falls about 4 ns after P1
XA3  p1s1   p1s2   VDD VSS clockgen_slow
XA4  p1s2   p1db_i VDD VSS clockgen_inv
XDP1D  p1db_i P1D  VDD VSS clockgen_inv wn=2u wp=4u        $ bootstraps and CMOS switches
XDQ1D  P1D    P1DB VDD VSS clockgen_inv wn=2u wp=4u
XA5  P1D    p1s3   VDD VSS clockgen_slow                   $ holds P2 off 4 ns more
XA6  p1s3   p1wait VDD VSS clockgen_slow

* Phase 2
XB1  p2set  p2b_i  VDD VSS clockgen_inv
XDP2 p2b_i  P2     VDD VSS clockgen_inv wn=3u wp=6u        $ adder and integrator switches, 0.3 pF
XDQ2 P2     P2B    VDD VSS clockgen_inv wn=3u wp=6u
XB2  p2set  p2s1   VDD VSS clockgen_slow                   $ P2D falls about 4 ns after P2
XB3  p2s1   p2s2   VDD VSS clockgen_slow
XB4  p2s2   p2db_i VDD VSS clockgen_inv
XDP2D  p2db_i P2D  VDD VSS clockgen_inv wn=1u wp=2u
XDQ2D  P2D    P2DB VDD VSS clockgen_inv wn=1u wp=2u
XB5  P2D    p2s3   VDD VSS clockgen_slow                   $ holds P1 off 4 ns more
XB6  p2s3   p2wait VDD VSS clockgen_slow

* Reference phase
* P2DAC waits six slow stages after P2 for the comparators, the bridges
* and the DWA logic, and falls with P2 through the NAND.
XC1  p2set  d1     VDD VSS clockgen_slow
XC2  d1     d2     VDD VSS clockgen_slow
XC3  d2     d3     VDD VSS clockgen_slow
XC4  d3     d4     VDD VSS clockgen_slow
XC5  d4     d5     VDD VSS clockgen_slow
XC6  d5     d6     VDD VSS clockgen_slow
XND  p2set  d6     dacb VDD VSS clockgen_nand2
XDDAC dacb  P2DAC  VDD VSS clockgen_inv wn=1u wp=2u        $ eight gating gates

* Comparator clock
* High while P1 is low: the comparators decide once P1 has fallen and are
* reset through P1. Resetting them at the P2DAC rise instead put their
* kickback on the same edge as the DAC switches, and whole-modulator runs
* stopped there with 'timestep too small'. Three inversions, so LATCH is
* the complement of P1.
XL1   P1      latchi  VDD VSS clockgen_inv
XL2   latchi  latchb  VDD VSS clockgen_inv wn=1u wp=2u
XDL   latchb  LATCH   VDD VSS clockgen_inv wn=2u wp=4u     $ four comparators, 0.2 pF

* Reset
XR1  RST_N rsti  VDD VSS clockgen_inv
XR2  rsti  rstbi VDD VSS clockgen_inv
XDR  rstbi RST   VDD VSS clockgen_inv wn=1u wp=2u
XDRB rsti  RSTB  VDD VSS clockgen_inv wn=1u wp=2u

* Wire estimates
CWP1  P1    VSS 10f                                        $ wire estimate
CWP1D P1D   VSS 10f                                        $ wire estimate
CWP2  P2    VSS 10f                                        $ wire estimate
CWP2B P2B   VSS 10f                                        $ wire estimate
CWL   LATCH VSS 10f                                        $ wire estimate
.ends clockgen
