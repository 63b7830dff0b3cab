* ==========================================================================
* ota1.sp  first OTA open-loop gain and input noise
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator1.sp

.option method=gear reltol=1e-4 rshunt=1e12

* ==========================================================================
* Supply and bias
* ==========================================================================
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vcm     vcm 0 0.6
Vcmi    vcmi 0 0.3

Ibias   0 ibias 5u
Rbias   ibias 0 10meg
Cbias   ibias 0 1p
Xbias   ibias vbp vbpc vbn vdd 0 bias

* ==========================================================================
* OTA held in p2, with DC servos
* ==========================================================================
* The CMFB is frozen in p2 as in the integrating phase. Two bench servos
* set the operating point: the output difference is fed back into INN,
* and the output common mode into the CMFB control node, each through a
* 1 Mohm and 1 F low-pass, so both loops are open at every frequency read.
Vinp    inp 0 dc 0.3 ac 1
Xota    inp inn outp outn vcm 0 vdd vdd 0 0 vbp vbpc vbn vdd 0 integrator1_ota

Ediff   diff_s 0 vol='0.3 + 10*(v(outp) - v(outn))'
Rdiff   diff_s inn 1meg
Cdiff   inn 0 1

Ecm     cm_s 0 vol='0.4 + 10*((v(outp) + v(outn))/2 - 0.6)'
Rcm     cm_s xota.ctl 1meg
Ccm     xota.ctl 0 1

* x1's load in p2, 1 pF across the outputs and the feedback network
Cload   outp outn 1p
Cloadp  outp 0 1.6p
Cloadn  outn 0 1.6p

.control
set num_threads=1
op
let value = (v(outp) + v(outn))/2
set out_cm = "$&value"
let value = 1e6*abs(@n.xota.xmt.nsg13_lv_pmos[ids])
set tail_ua = "$&value"
let value = v(xota.xhn.fold)
set fold_v = "$&value"

ac dec 20 10 1g
let gain_db = db(v(outp) - v(outn))
let value = gain_db[0]
set ota1_gain_db = "$&value"
meas ac gbw_hz when gain_db=0 fall=1
let value = gbw_hz/1e6
set ota1_gbw_mhz = "$&value"

noise v(outp, outn) vinp dec 20 10 10meg
setplot noise1
let density = inoise_spectrum
let at_1khz = abs(log10(frequency) - 3) lt 1e-3
let value = 1e9*vecmax(density*at_1khz)
set ota1_noise_1khz_nv = "$&value"
let band = density*density*(frequency ge 60)*(frequency le 10e3)
let flicker = sqrt(integ(band))
let value = 1e6*flicker[length(flicker) - 1]
set ota1_noise_uv = "$&value"

echo "ota1_gain_db = $ota1_gain_db"
echo "ota1_gbw_mhz = $ota1_gbw_mhz"
echo "ota1_noise_1khz_nv = $ota1_noise_1khz_nv"
echo "ota1_noise_uv = $ota1_noise_uv"
echo "tail_ua = $tail_ua"
echo "out_cm = $out_cm"
echo "fold_v = $fold_v"
rusage time
.endc

.end
