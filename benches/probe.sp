* ==========================================================================
* probe.sp  20-cycle whole-modulator run for CPU cost
* ==========================================================================
* The sine bench's stimulus, cut to 20 cycles. No row reads it: make probe
* runs it at ss_cold to measure the CPU time of one clock cycle.

.param ramp         = 10n
.param reset_cycles = 2
.param u_dc         = 0
.param u_amp        = 0.42479
.param u_cycles     = {1 / 512}

.include harness.sp

.control
set num_threads=1
save v(clk) v(t3) v(t2) v(t1) v(t0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 5n 15.725u
rusage time
.endc
.end
