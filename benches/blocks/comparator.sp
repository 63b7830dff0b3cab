* ==========================================================================
* comparator.sp  comparator offset behind the adder, against aD/32
* ==========================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/adder.sp
.include ../../spice/ladder.sp
.include ../../spice/comparator.sp
.include ../../spice/flash.sp

.param vdd=1.2
.param period=781.25n
.param p1_fall=392n
.param cycles=72
.csparam vddc={vdd}
.csparam cyclesc={cycles}
.csparam tstop={cycles*period}

* Supply and references
VSUP supply 0 {vdd}
RSUP supply vdd 1
VREFP refp_source 0 0.9
RREFP refp_source vrefp 20
VREFN refn_source 0 0.3
RREFN refn_source vrefn 20
VVCM vcm_source 0 0.6
RVCM vcm_source vcm 20

* Phases as the clock generator makes them, through 50 ohm
* P2 is high at the start, so that the operating point finds the adder
* plates reset. With both phases low at the start the summing nodes were
* held by gmin alone, and operating points with mismatch failed at ss_cold.
VP2 p2_source 0 pulse({vdd} 0 0.6n 0.3n 0.3n {p1_fall+5.8n} {period})
RP2 p2_source p2 50
VP2B p2b_source 0 pulse(0 {vdd} 0.6n 0.3n 0.3n {p1_fall+5.8n} {period})
RP2B p2b_source p2b 50
VLATCH latch_source 0 pulse(0 {vdd} {p1_fall+0.5n} 0.3n 0.3n 22n {period})
RLATCH latch_source latch 50
VP1 p1_source 0 pulse(0 {vdd} 12n 0.3n 0.3n {p1_fall-12.3n} {period})
RP1 p1_source p1 50
VP1B p1b_source 0 pulse({vdd} 0 12n 0.3n 0.3n {p1_fall-12.3n} {period})
RP1B p1b_source p1b 50

* Slow differential ramp of u across the T2 threshold (near +D/4)
* 3 mV of u a cycle, about 0.4 mV at the comparator
VUP up_source 0 pwl(0 0.625 {cycles*period} {0.625+0.105})
VUN un_source 0 pwl(0 0.575 {cycles*period} {0.575-0.105})
RUP up_source inp 500
CUP inp 0 2p
RUN un_source inn 500
CUN inn 0 2p
VX x_source 0 0.6
RX1P x_source x1p 3k
CX1P x1p 0 2p
RX1N x_source x1n 3k
CX1N x1n 0 2p
RX2P x_source x2p 3k
CX2P x2p 0 1p
RX2N x_source x2n 3k
CX2N x2n 0 1p

XADDER inp inn x1p x1n x2p x2n vcm p1 p1b p1 p1b p2 p2b sump sumn vdd 0 adder
XFLASH sump sumn vrefp vrefn latch t3 t2 t1 t0 vdd 0 flash
CT3 t3 0 20f
CT2 t2 0 20f
CT1 t1 0 20f
CT0 t0 0 20f

.control
set num_threads=1
tran 1n $&tstop 0 10n
let sum = v(sump) - v(sumn)
let uin = v(inp) - v(inn)
let tap = v(xflash.tp1) - v(xflash.tn1)
let decision = v(t2)
linearize sum uin tap decision

* Sample the sum and the taps just before each LATCH rise and the decision
* 12 ns after it. The flip is the first cycle that decides high.
let step = 1n
let k = 2
let flip = 0
while k < cyclesc
  let before = floor((k * 781.25n + 391.5n) / step)
  let after = floor((k * 781.25n + 404n) / step)
  if flip = 0
    if decision[after] > vddc / 2
      let flip = k
      let sum_high = sum[before]
      let tap_high = tap[before]
      let i_low = floor(((k - 1) * 781.25n + 391.5n) / step)
      let sum_low = sum[i_low]
    end
  end
  let k = k + 1
end
let first = floor((2 * 781.25n + 391.5n) / step)
let last = floor(((cyclesc - 1) * 781.25n + 391.5n) / step)
let attenuation = (sum[last] - sum[first]) / (uin[last] - uin[first])
let offset_mv = 1e3 * ((sum_high + sum_low) / 2 - tap_high)
let offset_ratio = offset_mv / (1e3 * attenuation * 0.6 / 32)
let flip_cycle = flip
print flip_cycle attenuation offset_mv offset_ratio
rusage time
.endc
.end
