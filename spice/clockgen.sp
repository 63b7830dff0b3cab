* ==========================================================================
* clockgen.sp  non-overlapping clock phases with delayed copies
* ==========================================================================

* Inverter
.subckt clockgen_inv IN OUT VDD VSS wn=0.5u wp=1u
XMN OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends clockgen_inv

* Delay stage
* One weak inverter charging a MIM load: about 40 uA at tt into 30 fF, so
* about 0.75 ns a stage with edges of about 1 ns into the next gate. Its
* channel charge (a few fF) is about a tenth of the load, so no output
* leaves the rails by more than 42 mV at any corner. The long-channel
* stages used before kicked their outputs 0.8 V to 0.96 V beyond both
* rails on every edge, and a single weak stage with a MIM load gave a
* slow ramp into the next gate at which every dc run at tt stopped
* (design notes, section 4.10).
.subckt clockgen_dstage IN OUT VDD VSS cw=4.4u
XMN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.5u             $ weak pull-down, 0.15 um2 of channel
XMP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.5u             $ twice the NMOS, rise near fall
XCL OUT VSS cap_cmim w={cw} l={cw}                         $ 30 fF sets the delay, bottom plate on VSS
.ends clockgen_dstage

* Three stages, inverting
.subckt clockgen_slow3 IN OUT VDD VSS
XS1 IN n1  VDD VSS clockgen_dstage
XS2 n1 n2  VDD VSS clockgen_dstage
XS3 n2 OUT VDD VSS clockgen_dstage
.ends clockgen_slow3

* Seven stages, inverting
.subckt clockgen_slow IN OUT VDD VSS
XS1 IN n1  VDD VSS clockgen_slow3
XS2 n1 n2  VDD VSS clockgen_slow3
XS3 n2 OUT VDD VSS clockgen_dstage
.ends clockgen_slow

* Two-input NOR
.subckt clockgen_nor2 A B OUT VDD VSS
XMNA OUT A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB OUT B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPA stack A VDD VDD sg13_lv_pmos w=1.2u l=0.13u          $ four times the NMOS, series pair
XMPB OUT B stack VDD sg13_lv_pmos w=1.2u l=0.13u
.ends clockgen_nor2

* Three-input NAND
.subckt clockgen_nand3 A B C OUT VDD VSS
XMPA OUT A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB OUT B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPC OUT C VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNA OUT A stack1 VSS sg13_lv_nmos w=0.9u l=0.13u         $ three times minimum, series stack
XMNB stack1 B stack2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMNC stack2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends clockgen_nand3

.subckt clockgen CLK RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB P2DAC LATCH RST RSTB VDD VSS

* Clock input
XICB CLK  clkb VDD VSS clockgen_inv
XICK clkb clki VDD VSS clockgen_inv

* Non-overlap latch
* Each phase waits for the other's delayed copy, three delay stages after
* the complement of its delayed phase, so P1 rises only after P2D has
* fallen, and back. A delayed edge passes a minimum inverter before a
* driver, which would otherwise draw crowbar current for the whole edge.
XNA clkb p2wait p1set VDD VSS clockgen_nor2
XNB clki p1wait p2set VDD VSS clockgen_nor2

* Phase 1
XA1   p1set  p1b_i  VDD VSS clockgen_inv
XDP1  p1b_i  P1     VDD VSS clockgen_inv wn=2u wp=4u       $ 100 fF of switch gates
XDQ1  P1     P1B    VDD VSS clockgen_inv wn=1u wp=2u
XA2   p1b_i  p1s    VDD VSS clockgen_slow                  $ P1D falls 4.3 ns to 9.4 ns after P1
XA4   p1s    p1d_i  VDD VSS clockgen_inv                   $ squares the 1 ns edge
XDP1D p1d_i  P1D    VDD VSS clockgen_inv wn=2u wp=4u       $ bootstraps and CMOS switches
XDQ1D P1D    P1DB   VDD VSS clockgen_inv wn=2u wp=4u
XA3   P1DB   p1wait VDD VSS clockgen_slow3                 $ holds P2 off, 2.1 ns to 4.6 ns

* Phase 2
XB1   p2set  p2b_i  VDD VSS clockgen_inv
XDP2  p2b_i  P2     VDD VSS clockgen_inv wn=3u wp=6u       $ adder and integrator switches, 0.3 pF
XDQ2  P2     P2B    VDD VSS clockgen_inv wn=3u wp=6u
XB2   p2b_i  p2s    VDD VSS clockgen_slow                  $ P2D falls 4.2 ns to 9.2 ns after P2
XB4   p2s    p2d_i  VDD VSS clockgen_inv                   $ squares the 1 ns edge
XDP2D p2d_i  P2D    VDD VSS clockgen_inv wn=1u wp=2u
XDQ2D P2D    P2DB   VDD VSS clockgen_inv wn=1u wp=2u
XB3   P2DB   p2wait VDD VSS clockgen_slow3                 $ holds P1 off

* Reference phase
* P2DAC rises two stages after p2wait, the non-overlap delay after P2D,
* which leaves the comparators, the bridges and the DWA logic 15.3 ns to
* 33.4 ns after P1 falls and the first integrator at least 357 ns. It falls
* with P2. Reset holds it low: the DWA holds SEL at 0000 then, and each
* P2DAC would drive all four units to -D against the reset switches.
XW1   p2wait p2w1   VDD VSS clockgen_dstage cw=6.2u        $ 58 fF, 15 ns at ff_hot
XW2   p2w1   p2w2   VDD VSS clockgen_dstage cw=6.2u
XND   p2set  p2w2   RSTB dacb VDD VSS clockgen_nand3
XDDAC dacb   P2DAC  VDD VSS clockgen_inv wn=1u wp=2u       $ eight gating gates

* Comparator clock
* The complement of P1, so the comparators decide once P1 has fallen and
* are reset through P1. Resetting them at the P2DAC rise instead put their
* kickback on the same edge as the DAC switches, and whole-modulator runs
* stopped there with 'timestep too small'.
XL1   P1     LATCH  VDD VSS clockgen_inv wn=1u wp=2u       $ one buffer in the flash

* Reset
XR1   RST_N  RST    VDD VSS clockgen_inv wn=1u wp=2u
XR2   RST    RSTB   VDD VSS clockgen_inv wn=1u wp=2u

* Wire estimates
CWP1  P1    VSS 10f                                        $ wire estimate
CWP1D P1D   VSS 10f                                        $ wire estimate
CWP2  P2    VSS 10f                                        $ wire estimate
CWP2B P2B   VSS 10f                                        $ wire estimate
CWL   LATCH VSS 10f                                        $ wire estimate
.ends clockgen
