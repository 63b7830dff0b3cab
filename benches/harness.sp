* ==========================================================================
* harness.sp  bench sources and loads around the whole modulator
* ==========================================================================
* The including deck sets ramp, reset_cycles, u_dc, u_amp and u_cycles.

* Before the comparator clock and the DWA timing were mended, runs with the
* default relative tolerance stopped with 'timestep too small' at some CLK
* falls, and 1e-4 passed them at twice the CPU time (design notes, section
* 4.1). The mended circuit runs at the default. 10 uV of node tolerance is
* far below any analog figure read here. The decks cap the step at 5 ns.
* KLU is 6 % faster here, and no deck that includes this file runs .noise.
.option vntol=1e-5 klu

* ngspice forces trtol to 1 in any deck with XSPICE devices, and only the
* front-end variable xtrtol sets it again. Neither a looser trtol nor a
* looser relative tolerance held through the runs of the design notes,
* section 4.7: each stopped some runs at a clock edge. make accuracy
* checks the setting here against a relative tolerance of 1e-4.

.param tclk      = 781.25n
.param clk_start = 100n
.param fs        = {1 / tclk}

* supply
vvdd vdd_src 0 pwl(0 0 {ramp} {vdd})
rvdd vdd_src vdd_pin 1

* references and common modes
vvrefp vrefp_src 0 0.9
rvrefp vrefp_src vrefp_pin 20
vvrefn vrefn_src 0 0.3
rvrefn vrefn_src vrefn_pin 20
vvcm vcm_src 0 0.6
rvcm vcm_src vcm_pin 20
vvcmi vcmi_src 0 0.3
rvcmi vcmi_src vcmi_pin 20

* bias current into the pin
iibias 0 ibias_pin 5u
ribias ibias_pin 0 10meg
cibias ibias_pin 0 1p

* clock and reset
* The same 1 ns linear edges as a pulse source, written as ten straight
* segments. Each corner of a segment is a breakpoint, and ngspice starts
* the step after a breakpoint at a tenth of the segment, so no step across
* an edge is longer than about 50 ps. A pulse source let the step that
* crosses the clock input's threshold grow to 0.4 ns, in which the whole
* chain from the CLK pin to the phase drivers and the adder's bootstraps
* switched at once, and its Newton iteration ran away to NaN at 1.32 V and
* -40 C (design notes, section 4.12).
vclk clk_src 0 pwl(0 0 {clk_start} 0
+ {clk_start + 0.1n} {0.1 * vdd}
+ {clk_start + 0.2n} {0.2 * vdd}
+ {clk_start + 0.3n} {0.3 * vdd}
+ {clk_start + 0.4n} {0.4 * vdd}
+ {clk_start + 0.5n} {0.5 * vdd}
+ {clk_start + 0.6n} {0.6 * vdd}
+ {clk_start + 0.7n} {0.7 * vdd}
+ {clk_start + 0.8n} {0.8 * vdd}
+ {clk_start + 0.9n} {0.9 * vdd}
+ {clk_start + 1.0n} {1.0 * vdd}
+ {clk_start + tclk / 2} {vdd}
+ {clk_start + tclk / 2 + 0.1n} {0.9 * vdd}
+ {clk_start + tclk / 2 + 0.2n} {0.8 * vdd}
+ {clk_start + tclk / 2 + 0.3n} {0.7 * vdd}
+ {clk_start + tclk / 2 + 0.4n} {0.6 * vdd}
+ {clk_start + tclk / 2 + 0.5n} {0.5 * vdd}
+ {clk_start + tclk / 2 + 0.6n} {0.4 * vdd}
+ {clk_start + tclk / 2 + 0.7n} {0.3 * vdd}
+ {clk_start + tclk / 2 + 0.8n} {0.2 * vdd}
+ {clk_start + tclk / 2 + 0.9n} {0.1 * vdd}
+ {clk_start + tclk / 2 + 1.0n} {0.0 * vdd}
+ {clk_start + tclk} 0) r={clk_start}
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {clk_start + reset_cycles * tclk} 0
+ {clk_start + reset_cycles * tclk + 0.1n} {0.1 * vdd}
+ {clk_start + reset_cycles * tclk + 0.2n} {0.2 * vdd}
+ {clk_start + reset_cycles * tclk + 0.3n} {0.3 * vdd}
+ {clk_start + reset_cycles * tclk + 0.4n} {0.4 * vdd}
+ {clk_start + reset_cycles * tclk + 0.5n} {0.5 * vdd}
+ {clk_start + reset_cycles * tclk + 0.6n} {0.6 * vdd}
+ {clk_start + reset_cycles * tclk + 0.7n} {0.7 * vdd}
+ {clk_start + reset_cycles * tclk + 0.8n} {0.8 * vdd}
+ {clk_start + reset_cycles * tclk + 0.9n} {0.9 * vdd}
+ {clk_start + reset_cycles * tclk + 1.0n} {1.0 * vdd})
rrst rst_src rst_n 50

* input, differential sine around VCM
vinp inp_src 0 sin({0.6 + u_dc / 2} {u_amp / 2} {fs * u_cycles} 0 0 0)
vinn inn_src 0 sin({0.6 - u_dc / 2} {-u_amp / 2} {fs * u_cycles} 0 0 0)
rinp inp_src inp_pin 500
rinn inn_src inn_pin 500
cinp inp_pin 0 2p
cinn inn_pin 0 2p

* device under test
.include ../spice/flash.sp
.include ../spice/modulator.sp
xdut inp_pin inn_pin vrefp_pin vrefn_pin vcm_pin vcmi_pin ibias_pin clk rst_n
+    t3 t2 t1 t0 vdd_pin 0 modulator

* output loads
ct3 t3 0 20f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f
