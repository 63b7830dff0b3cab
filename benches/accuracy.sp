* ==========================================================================
* accuracy.sp  40-cycle whole-modulator run for the time-step check
* ==========================================================================
* The sine bench's stimulus, cut to the reset and 40 cycles. No row reads
* it: make accuracy runs it with the harness's time-step control and again
* with a relative tolerance of 1e-4, and compares the two.

.param ramp         = 10n
.param reset_cycles = 2
.param u_dc         = 0
.param u_amp        = 0.42479
.param u_cycles     = {1 / 512}

.include harness.sp

.control
set num_threads=1
save v(clk) v(vdd_pin) v(t3) v(t2) v(t1) v(t0) v(xdut.x1p) v(xdut.x1n)
tran 5n 32.95u
write accuracy.raw
rusage time
.endc
.end
