* ==========================================================================
* dc.sp  whole modulator, half-scale DC input
* ==========================================================================
* 16 warm-up cycles, then the mean of 128 codes read on the CLK rise.

.param ramp         = 10n
.param reset_cycles = 2
.param u_dc         = 0.3
.param u_amp        = 0
.param u_cycles     = {1 / 512}

.include harness.sp

.control
set num_threads=1
save v(clk) v(vdd_pin) v(t3) v(t2) v(t1) v(t0)
+    v(vrefp_pin) v(vrefn_pin) v(inp_pin) v(inn_pin)
+    v(xdut.x1p) v(xdut.x1n)
tran 5n 113.8u
write dc.raw
rusage time
.endc
.end
