* ==========================================================================
* startup.sp  whole modulator from a supply ramp
* ==========================================================================
* The supply ramps over 5 us while CLK runs. RST_N rises after 8 cycles,
* as a host holds reset until its supply is good. x1 is read at that CLK
* rise, the end of the last reset cycle.

.param ramp         = 5u
.param reset_cycles = 8
.param u_dc         = 0
.param u_amp        = 0.42479
.param u_cycles     = {1 / 512}

.include harness.sp
.csparam release = {clk_start + reset_cycles * tclk}

.control
set num_threads=1
save v(clk) v(rst_n) v(vdd_pin) v(vcm_pin) v(vcmi_pin)
+    v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p2)
+    v(xdut.xint1.vgp) v(xdut.xint1.vgn)
tran 5n 37.6u
write startup.raw

* x1 at the reset release
meas tran x1p_release find v(xdut.x1p) at=$&release
meas tran x1n_release find v(xdut.x1n) at=$&release
let x1_release_mv = 1e3 * (x1p_release - x1n_release)
print x1_release_mv
rusage time
.endc
.end
