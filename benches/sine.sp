* ==========================================================================
* sine.sp  whole modulator, -3 dBFS sine at fs/512
* ==========================================================================
* 16 warm-up cycles, then one tone period in 512 codes. T is read on each
* CLK rise by the post script, which also takes the swings and the power.
* The startup bench, with a 5 us supply ramp and eight reset cycles, reads
* 9 to 15 cycles to settle over the corners, so 16 also serve here.

.param ramp         = 10n
.param reset_cycles = 2
.param u_dc         = 0
.param u_amp        = 0.42479
.param u_cycles     = {1 / 512}

.include harness.sp

.control
set num_threads=1
save v(clk) v(rst_n) v(vdd_pin) v(t3) v(t2) v(t1) v(t0)
+    v(vrefp_pin) v(vrefn_pin) v(vcm_pin) v(vcmi_pin) v(ibias_pin) v(inp_pin) v(inn_pin)
+    i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vvcmi)
+    v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn)
+    v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.p2dac) v(xdut.latch)
+    v(xdut.sel3) v(xdut.sel2) v(xdut.sel1) v(xdut.sel0)
tran 5n 413.85u
write sine.raw
rusage time
.endc
.end
