* ==========================================================================
* clockgen.sp  non-overlapping clock phases with delayed copies
* ==========================================================================
* Each delay is one stage: a capacitor discharged by a copy of the clock
* bias current, ending in a squarer of three weak stages, so the delays
* scale mostly as VDD/IBIAS and no slow ramp reaches a logic gate (design
* notes, sections 4.10 and 4.13). Each phase waits for the other's delayed copy through its
* set gate, so with no bias current the delays never end and the phases
* stop in order rather than overlap.

* Inverter
.subckt clockgen_inv IN OUT VDD VSS wn=0.5u wp=1u
XMN OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends clockgen_inv

* Delay stage: OUT rises a delay after IN rises and falls as IN falls
* While IN is low the ramp node is held at VDD against the VBC copy. When
* IN rises, the copy discharges the ramp capacitor, and the delay is
* C (VDD - Vtrip) / I, about C VDD / 2I, plus about 2 ns of the squarer.
* The squarer is three weak inverters, each into a MIM load, the fast-edge
* stage of the clock generator before (design notes, section 4.11): the
* first has a gain of some tens, so the ramp's 0.1 V/ns leaves it as an
* edge of about 1 ns, which the next two sharpen, and every node on the way
* carries a capacitor that the simulator's step control sees. A fast
* inverter as the squarer, or a weak one with a feedback device onto the
* ramp, switched, with the gates after it, inside one time step at the end
* of the quiet ramp, where the Newton iteration ran away (design notes,
* section 4.13); the feedback is therefore left out, at the cost of some
* crowbar current in the first inverter while the ramp passes its
* threshold. The copy has no switch: a switch at its drain swung the drain
* from ground on every start and kicked VBC by 27 mV, which doubled the
* current of a copy in weak inversion.
.subckt clockgen_delay IN OUT VBC VDD VSS cw=3u
XMR  ramp IN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u       $ holds the ramp at VDD against 2.5 uA
XMC  ramp VBC  VSS  VSS sg13_lv_nmos w=1u l=4u            $ copy of the clock bias diode, 2.5 uA in strong inversion
XCR  ramp VSS  cap_cmim w={cw} l={cw}                     $ sets the delay, several times the node's own capacitance
XMQN sq   ramp VSS  VSS sg13_lv_nmos w=0.3u l=0.5u        $ weak squarer, about 40 uA into its load
XMQP sq   ramp VDD  VDD sg13_lv_pmos w=0.6u l=0.5u        $ twice the NMOS, rise near fall
XCQ  sq   VSS  cap_cmim w=4.4u l=4.4u                     $ 30 fF: about 1 ns edges, ten times the channel charge
XM2N sqb  sq   VSS  VSS sg13_lv_nmos w=0.3u l=0.5u        $ as the squarer, sharpens its edge
XM2P sqb  sq   VDD  VDD sg13_lv_pmos w=0.6u l=0.5u
XC2  sqb  VSS  cap_cmim w=4.4u l=4.4u                     $ 30 fF, as the squarer
XM3N OUT  sqb  VSS  VSS sg13_lv_nmos w=0.3u l=0.5u        $ as the squarer, restores the polarity
XM3P OUT  sqb  VDD  VDD sg13_lv_pmos w=0.6u l=0.5u
XC3  OUT  VSS  cap_cmim w=4.4u l=4.4u                     $ 30 fF, as the squarer
.ends clockgen_delay

* Two-input NOR
.subckt clockgen_nor2 A B OUT VDD VSS
XMNA OUT A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNB OUT B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPA stack A VDD VDD sg13_lv_pmos w=2u l=0.13u            $ four times the NMOS, series pair
XMPB OUT B stack VDD sg13_lv_pmos w=2u l=0.13u
.ends clockgen_nor2

* Two-input NAND
.subckt clockgen_nand2 A B OUT VDD VSS wn=1u wp=1u
XMPA OUT A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB OUT B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA OUT A stack VSS sg13_lv_nmos w={wn} l=0.13u          $ twice the inverter's NMOS, series pair
XMNB stack B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends clockgen_nand2

* Three-input NAND
.subckt clockgen_nand3 A B C OUT VDD VSS
XMPA OUT A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPB OUT B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPC OUT C VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNA OUT A stack1 VSS sg13_lv_nmos w=1.5u l=0.13u         $ three times minimum, series stack
XMNB stack1 B stack2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMNC stack2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends clockgen_nand3

.subckt clockgen CLK RST_N VBP P1 P1B P1D P1DB P2 P2B P2D P2DB P2DAC LATCH RST RSTB VDD VSS

* Clock input
XICB CLK  clkb VDD VSS clockgen_inv
XICK clkb clki VDD VSS clockgen_inv

* Non-overlap interlock
* P1 rises only once P2D has fallen. P2 rises only once P1D has fallen and
* the wait stage has run out, which holds LATCH at least 7.5 ns ahead of
* P2, where the DWA takes T.
XNA clki P2DB p1b_i VDD VSS clockgen_nand2
XNB clkb p1w P1DB p2b_i VDD VSS clockgen_nand3

* Phase 1
XDP1  p1b_i  P1     VDD VSS clockgen_inv wn=2u wp=4u       $ 100 fF of switch gates
XDQ1  P1     P1B    VDD VSS clockgen_inv wn=1u wp=2u
XA    p1b_i  p1da   vbc VDD VSS clockgen_delay cw=3.1u     $ 14 fF: P1D falls 7.4 ns or more after P1
XDP1D p1da   p1b_i  P1D VDD VSS clockgen_nand2 wn=4u wp=4u $ bootstraps and CMOS switches; high whenever P1 is
XDQ1D P1D    P1DB   VDD VSS clockgen_inv wn=2u wp=4u
XW    p1b_i  p1w    vbc VDD VSS clockgen_delay cw=5.8u     $ 50 fF: P2 rises 12 ns or more after P1 falls

* Comparator clock
* LATCH rises as P1D falls, some nanoseconds after every p1 sampling switch
* has opened (design review R30, P1), and falls as P1D rises.
XL1   P1D    LATCH  VDD VSS clockgen_inv wn=1u wp=2u       $ one buffer in the flash

* Phase 2
XDP2  p2b_i  P2     VDD VSS clockgen_inv wn=3u wp=6u       $ adder and integrator switches, 0.3 pF
XDQ2  P2     P2B    VDD VSS clockgen_inv wn=3u wp=6u
XC    p2b_i  p2dc   vbc VDD VSS clockgen_delay cw=4.5u     $ 30 fF: P2DAC falls 11 ns or more after P2
XDP2D p2dc   p2b_i  dacb P2D VDD VSS clockgen_nand3        $ high whenever P2 or P2DAC is
XDQ2D P2D    P2DB   VDD VSS clockgen_inv wn=1u wp=2u

* Reference phase
* P2DAC rises with P2D and falls before it, after P2, so the virtual-ground
* switches open first (design review R37). The DAC gate ramps of integrator1
* keep its reference switches off for 64 ns to 74 ns after the rise. P2D
* falls only once P2DAC has, so P1 never closes the input switches onto
* bottom plates still on a reference: with P2D and P2DAC both taken from the
* delay's edge at two gate thresholds, P1 and P2DAC overlapped by 0.38 V at
* start-up.
* Reset holds it low: the DWA holds SEL at 0000 then, and each P2DAC would
* drive all four units to -D against the reset switches.
XND   p2dc   RST    P2DAC VDD VSS clockgen_nor2            $ eight gating gates
XNDB  P2DAC  dacb   VDD VSS clockgen_inv                   $ holds P2D, and so P1, until P2DAC has fallen

* Reset
XR1   RST_N  RST    VDD VSS clockgen_inv wn=1u wp=2u
XR2   RST    RSTB   VDD VSS clockgen_inv wn=1u wp=2u

* Clock bias
* The delay stages' own branch from the PMOS unit's gate VBP, so that their
* edges stay off the OTAs' lines (design review R22); in the bias cell it
* changed the block benches' matrices, and the loop benches' common-mode
* runs stopped at their first step (design notes, section 4.13).
XMP5  vbc    VBP    VDD VDD sg13_lv_pmos w=8u l=2u         $ half PMOS unit, 2.5 uA
XMN6  vbc    vbc    VSS VSS sg13_lv_nmos w=1u l=4u         $ strong inversion, so a kick of some mV moves the copies little
XCB   vbc    VSS    cap_cmim w=18.3u l=18.3u               $ 0.5 pF against the copies' kicks
CWB   vbc    VSS    10f                                    $ wire estimate

* Wire estimates
CWP1  P1    VSS 10f                                        $ wire estimate
CWP1D P1D   VSS 10f                                        $ wire estimate
CWP2  P2    VSS 10f                                        $ wire estimate
CWP2B P2B   VSS 10f                                        $ wire estimate
CWL   LATCH VSS 10f                                        $ wire estimate
.ends clockgen
