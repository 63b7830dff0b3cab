* ==========================================================================
* modulator.sp  second-order feed-forward modulator, top level
* ==========================================================================

.subckt modulator INP INN VREFP VREFN VCM VCMI IBIAS CLK RST_N T3 T2 T1 T0 VDD VSS

* clocks, reset and bias
XCLK  CLK RST_N vbp p1 p1b p1d p1db p2 p2b p2d p2db p2dac latch rst rstb VDD VSS clockgen
XBIAS IBIAS vbp vbpc vbn VDD VSS bias

* loop filter
XINT1 INP INN VREFP VREFN VCMI VCM sel3 sel2 sel1 sel0 p1 p1b p1d p1db p2 p2b p2dac rst rstb
+     x1p x1n x1p x1n vbp vbpc vbn VDD VSS integrator1
XINT2 x1p x1n VCM VCMI p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+     x2p x2n x2p x2n vbp vbpc vbn VDD VSS integrator2

* quantizer
XADD  INP INN x1p x1n x2p x2n VCM p1 p1b p1d p1db p2 p2b sump sumn VDD VSS adder
XQ    sump sumn VREFP VREFN latch T3 T2 T1 T0 VDD VSS flash

* DWA, run in d_cosim from its RTL. The bridges and the logic each take
* 1 ns, set here because XSPICE would otherwise pick its own defaults. The
* logic takes T on the p2 rise, so each SEL change follows one input event:
* d_cosim cannot step back, and near-simultaneous T bits into logic that
* answered each of them lost a bit or a SEL change.
ADWAIN [RST_N p2 T3 T2 T1 T0] [rst_n_d p2_d t3_d t2_d t1_d t0_d] modulator_dwa_in
ADWA   [rst_n_d p2_d t3_d t2_d t1_d t0_d] [sel3_d sel2_d sel1_d sel0_d] modulator_dwa
ADWAOUT [sel3_d sel2_d sel1_d sel0_d] [sel3 sel2 sel1 sel0] modulator_dwa_out
.model modulator_dwa_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model modulator_dwa     d_cosim simulation="ivlng" sim_args=["$ROOT/build/dwa"] delay=1n
.model modulator_dwa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* On-chip decoupling
* Sized from a droop budget of 5 mV at any instant and 10 uV from the
* static value at the end of p2, for a reference path of 20 ohm from each
* pin to its source and a supply pin of 1 ohm. The DAC charge of at most 1.1 pC a reference comes
* over tens of nanoseconds behind the gate ramps of integrator1, so the
* capacitors mainly take the nanosecond edges of the switch drivers and
* comparators.
XCDD  VDD   VSS cap_cmim w=36.5u l=36.5u                  $ 2 pF
XCRP  VREFP VSS cap_cmim w=26u l=26u                      $ 1 pF
XCRN  VREFN VSS cap_cmim w=26u l=26u                      $ 1 pF

* wire estimate
C1 x1p  VSS 10f
C2 x1n  VSS 10f
C3 x2p  VSS 10f
C4 x2n  VSS 10f
C5 sump VSS 5f
C6 sumn VSS 5f
.ends modulator
