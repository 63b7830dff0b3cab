* ==========================================================================
* clockgen.sp  clock generator timing and power with switch loads
* ==========================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/clockgen.sp

.param vdd=1.2
.param period=781.25n
.csparam vddc={vdd}

* Supply and inputs
VSUP supply 0 {vdd}
RSUP supply vdd 1
VCLK clk_source 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
RCLK clk_source clk 50
VRST rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
RRST rst_source rst_n 50

XDUT clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db p2dac latch rst rstb vdd 0 clockgen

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
meas tran p1_fall when v(p1)=$&half fall=3
meas tran p2_rise when v(p2)=$&half rise=3
meas tran p2_fall when v(p2)=$&half fall=4
meas tran p1_rise when v(p1)=$&half rise=4
meas tran p1d_fall when v(p1d)=$&half fall=3
meas tran p2d_fall when v(p2d)=$&half fall=4
meas tran p2dac_rise when v(p2dac)=$&half rise=1 td=1.9u
meas tran p2dac_fall when v(p2dac)=$&half fall=1 td=1.9u
meas tran latch_rise when v(latch)=$&half rise=3
meas tran latch_fall when v(latch)=$&half fall=4
meas tran supply_current avg i(vsup) from=1.5625u to=3.125u
meas tran p2dac_reset_max max v(p2dac) from=0.1u to=0.99u
* the slow stages' outputs, beyond the rails: a kick below ground or above
* the supply forward-biases the drain junctions
meas tran p1s_min min v(xdut.p1s) from=1.5u to=3.2u
meas tran p2s_min min v(xdut.p2s) from=1.5u to=3.2u
meas tran p1w_min min v(xdut.p1wait) from=1.5u to=3.2u
meas tran p2w_min min v(xdut.p2wait) from=1.5u to=3.2u
meas tran p1s_max max v(xdut.p1s) from=1.5u to=3.2u
meas tran p2s_max max v(xdut.p2s) from=1.5u to=3.2u
meas tran p1w_max max v(xdut.p1wait) from=1.5u to=3.2u
meas tran p2w_max max v(xdut.p2wait) from=1.5u to=3.2u
let gap_after_p1 = p2_rise - p1_fall
let gap_after_p2 = p1_rise - p2_fall
let nonoverlap_ns = 0.5e9 * (gap_after_p1 + gap_after_p2 - abs(gap_after_p1 - gap_after_p2))
let p1d_gap_ns = 1e9 * (p2_rise - p1d_fall)
let p1d_delay_ns = 1e9 * (p1d_fall - p1_fall)
let p2d_delay_ns = 1e9 * (p2d_fall - p2_fall)
let p2dac_delay_ns = 1e9 * (p2dac_rise - p1_fall)
let p2dac_fall_ns = 1e9 * (p2dac_fall - p2_fall)
let latch_delay_ns = 1e9 * (latch_rise - p1_fall)
let latch_width_ns = 1e9 * (latch_fall - latch_rise)
let power_uw = -1e6 * supply_current * vddc
let p2dac_reset_mv = 1e3 * p2dac_reset_max
let slow_under_mv = -1e3 * min(min(p1s_min, p2s_min), min(p1w_min, p2w_min))
let slow_over_mv = 1e3 * (max(max(p1s_max, p2s_max), max(p1w_max, p2w_max)) - vddc)
print nonoverlap_ns p1d_gap_ns p1d_delay_ns p2d_delay_ns p2dac_delay_ns p2dac_fall_ns latch_delay_ns latch_width_ns power_uw p2dac_reset_mv slow_under_mv slow_over_mv
.endc
.end
