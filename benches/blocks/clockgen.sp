* ==========================================================================
* clockgen.sp  clock generator timing and power with switch loads
* ==========================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/bias.sp
.include ../../spice/clockgen.sp

.param vdd=1.2
.param period=781.25n
.param ibias=5u
.csparam vddc={vdd}

* Supply and inputs
* The bias cell has its own supply source, so that power_uw is the clock
* generator's alone.
VSUP supply 0 {vdd}
RSUP supply vdd 1
VSUPB supplyb 0 {vdd}
RSUPB supplyb vddb 1
VCLK clk_source 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
RCLK clk_source clk 50
VRST rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
RRST rst_source rst_n 50

* Bias current into the pin, as the whole-modulator harness gives it
IIB 0 ibias {ibias}
RIB ibias 0 10meg
CIB ibias 0 1p
XBIAS ibias vbp vbpc vbn vddb 0 bias

XDUT clk rst_n vbp p1 p1b p1d p1db p2 p2b p2d p2db p2dac latch rst rstb vdd 0 clockgen

* Switch loads
* p1: 8 top-plate NMOS. p1d, p1db: 4 bootstraps and 12 CMOS switches.
* p2, p2b: the adder plates (72 um of PMOS, 20 um of NMOS) and 8 NMOS.
* p2dac: 8 gating gates. latch: 4 comparators.
CP1 p1 0 100f
CP1B p1b 0 30f
CP1D p1d 0 100f
CP1DB p1db 0 120f
CP2 p2 0 270f
CP2B p2b 0 200f
CP2D p2d 0 40f
CP2DB p2db 0 40f
CP2DAC p2dac 0 40f
CLATCH latch 0 160f
CRST rst 0 40f
CRSTB rstb 0 40f

.control
set num_threads=1
tran 0.1n 3.2u
let half = vddc/2
meas tran p1_fall when v(p1)=$&half fall=1 td=1.9u
meas tran p2_rise when v(p2)=$&half rise=1 td=1.9u
meas tran p2_fall when v(p2)=$&half fall=1 td=1.9u
meas tran p1_rise when v(p1)=$&half rise=1 td=1.9u
meas tran p1d_fall when v(p1d)=$&half fall=1 td=1.9u
meas tran p2d_fall when v(p2d)=$&half fall=1 td=1.9u
meas tran p1d_rise when v(p1d)=$&half rise=1 td=1.9u
meas tran p2dac_rise when v(p2dac)=$&half rise=1 td=1.9u
meas tran p2dac_fall when v(p2dac)=$&half fall=1 td=1.9u
meas tran latch_rise when v(latch)=$&half rise=1 td=1.9u
meas tran latch_fall when v(latch)=$&half fall=1 td=1.9u
meas tran supply_current avg i(vsup) from=1.5625u to=3.125u
meas tran p2dac_reset_max max v(p2dac) from=0.1u to=0.99u
* P1 through a tenth of the supply: every p1 sampling switch is off, and
* LATCH must rise at least 1 ns later (design review P1)
let tenth = vddc/10
meas tran p1_off when v(p1)=$&tenth fall=1 td=1.9u
meas tran bias_current avg i(vsupb) from=1.5625u to=3.125u
* the delay stages' ramp nodes, beyond the rails: a kick below ground or
* above the supply forward-biases the drain junctions
meas tran ra_min min v(xdut.xa.ramp) from=1.5u to=3.2u
meas tran rw_min min v(xdut.xw.ramp) from=1.5u to=3.2u
meas tran rc_min min v(xdut.xc.ramp) from=1.5u to=3.2u
meas tran ra_max max v(xdut.xa.ramp) from=1.5u to=3.2u
meas tran rw_max max v(xdut.xw.ramp) from=1.5u to=3.2u
meas tran rc_max max v(xdut.xc.ramp) from=1.5u to=3.2u
* the clock's bias line and the PMOS unit's gate, which feeds it, over a cycle
meas tran vbc_min min v(xdut.vbc) from=1.5625u to=2.34375u
meas tran vbc_max max v(xdut.vbc) from=1.5625u to=2.34375u
meas tran vbp_min min v(vbp) from=1.5625u to=2.34375u
meas tran vbp_max max v(vbp) from=1.5625u to=2.34375u
* P2DAC falls after P2 (design review R37); the first integrator's window
* runs from the P2DAC rise to the P2 fall (at least 355 ns); the DWA takes
* T on the P2 rise, at least 6 ns after LATCH at ss_cold; P1 and P1D rise
* only after P2DAC has fallen
let gap_after_p1_ns = 1e9 * (p2_rise - p1_fall)
let gap_after_p2_ns = 1e9 * (p1_rise - p2_fall)
let nonoverlap_ns = 0.5 * (gap_after_p1_ns + gap_after_p2_ns - abs(gap_after_p1_ns - gap_after_p2_ns))
let p1d_gap_ns = 1e9 * (p2_rise - p1d_fall)
let p1d_delay_ns = 1e9 * (p1d_fall - p1_fall)
let p2d_delay_ns = 1e9 * (p2d_fall - p2_fall)
let p2dac_delay_ns = 1e9 * (p2dac_rise - p1_fall)
let p2dac_fall_ns = 1e9 * (p2dac_fall - p2_fall)
let int1_window_ns = 1e9 * (p2_fall - p2dac_rise)
let p2dac_to_p1d_ns = 1e9 * (p1d_rise - p2dac_fall)
let p2dac_to_p1_ns = 1e9 * (p1_rise - p2dac_fall)
let latch_delay_ns = 1e9 * (latch_rise - p1_fall)
let latch_after_p1_off_ns = 1e9 * (latch_rise - p1_off)
let latch_to_p2_ns = 1e9 * (p2_rise - latch_rise)
let latch_width_ns = 1e9 * (latch_fall - latch_rise)
let power_uw = -1e6 * supply_current * vddc
let bias_power_uw = -1e6 * bias_current * vddc
let p2dac_reset_mv = 1e3 * p2dac_reset_max
let slow_under_mv = -1e3 * min(min(ra_min, rw_min), rc_min)
let slow_over_mv = 1e3 * (max(max(ra_max, rw_max), rc_max) - vddc)
let vbc_kick_mv = 1e3 * (vbc_max - vbc_min)
let vbp_kick_mv = 1e3 * (vbp_max - vbp_min)
print nonoverlap_ns gap_after_p1_ns gap_after_p2_ns p1d_gap_ns p1d_delay_ns p2d_delay_ns p2dac_delay_ns p2dac_fall_ns int1_window_ns p2dac_to_p1d_ns p2dac_to_p1_ns latch_delay_ns latch_after_p1_off_ns latch_to_p2_ns latch_width_ns power_uw bias_power_uw p2dac_reset_mv slow_under_mv slow_over_mv vbc_kick_mv vbp_kick_mv
.endc
.end
