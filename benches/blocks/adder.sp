* ==========================================================================
* adder.sp  adder attenuation and feed-forward weights into the flash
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
.csparam unit_cap={cap_carea*5.77*5.77 + 4*5.77*40e-18}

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
* plates reset. With both phases low the summing nodes were held by gmin
* alone, and the operating point failed at fs and -40 C.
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

* Inputs, one step per cycle during P2
* cycle 2: u = +0.2 V, cycle 3: x1 = +0.05 V, cycle 4: x2 = +0.1 V, cycle 1: all zero
VUP up_source 0 pwl(0 0.6 1.37u 0.6 1.371u 0.7 2.15u 0.7 2.151u 0.6)
VUN un_source 0 pwl(0 0.6 1.37u 0.6 1.371u 0.5 2.15u 0.5 2.151u 0.6)
RUP up_source inp 500
CUP inp 0 2p
RUN un_source inn 500
CUN inn 0 2p
VX1P x1p_source 0 pwl(0 0.6 2.15u 0.6 2.151u 0.625 2.93u 0.625 2.931u 0.6)
VX1N x1n_source 0 pwl(0 0.6 2.15u 0.6 2.151u 0.575 2.93u 0.575 2.931u 0.6)
RX1P x1p_source x1p 3k
CX1P x1p 0 2p
RX1N x1n_source x1n 3k
CX1N x1n 0 2p
VX2P x2p_source 0 pwl(0 0.6 2.93u 0.6 2.931u 0.65)
VX2N x2n_source 0 pwl(0 0.6 2.93u 0.6 2.931u 0.55)
RX2P x2p_source x2p 3k
CX2P x2p 0 1p
RX2N x2n_source x2n 3k
CX2N x2n 0 1p

XDUT inp inn x1p x1n x2p x2n vcm p1 p1b p1 p1b p2 p2b sump sumn vdd 0 adder
XFLASH sump sumn vrefp vrefn latch t3 t2 t1 t0 vdd 0 flash
CT3 t3 0 20f
CT2 t2 0 20f
CT1 t1 0 20f
CT0 t0 0 20f

.control
set num_threads=1
tran 0.5n 3.6u
let sum = v(sump) - v(sumn)
let uin = v(inp) - v(inn)
let x1in = v(x1p) - v(x1n)
let x2in = v(x2p) - v(x2n)
meas tran sum_u find sum at=1.9541u
meas tran sum_x1 find sum at=2.7353u
meas tran sum_x2 find sum at=3.5166u
meas tran sum_ref find sum at=1.1728u
meas tran u_step find uin at=1.9541u
meas tran x1_step find x1in at=2.7353u
meas tran x2_step find x2in at=3.5166u
let attenuation = (sum_u - sum_ref) / u_step
let c1 = (sum_x1 - sum_ref) / x1_step / attenuation
let c2 = (sum_x2 - sum_ref) / x2_step / attenuation
let sum_offset_mv = 1e3 * sum_ref
let load_ff = 1e15 * (4 * unit_cap / attenuation - 25 * unit_cap)
print attenuation c1 c2 sum_offset_mv load_ff
.endc
.end
