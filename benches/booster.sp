* ==========================================================================
* booster.sp  cascode booster loops of both OTAs
* ==========================================================================
.include ../spice/bias.sp
.include ../spice/integrator1.sp
.include ../spice/integrator2.sp

.option method=gear reltol=1e-4 rshunt=1e12

* ==========================================================================
* Supply and bias
* ==========================================================================
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vcmi    vcmi 0 0.3
Vcm     vcm 0 0.6

Ibias   0 ibias 5u
Rbias   ibias 0 10meg
Cbias   ibias 0 1p
Xbias   ibias vbp vbpc vbn vdd 0 bias

* ==========================================================================
* One half of each OTA at its integrating-phase operating point
* ==========================================================================
* The input device sits at VCMI with half the tail current, and the sink
* gate is on VBN, whose replica ratio gives both OTAs their folding
* current. A 1 kH inductor to VCM sets the output's DC as the CMFB does
* and is open at the booster's frequencies. The output carries about the
* load that x1 and x2 see in p2.
Itail1  vdd tail1 20u
Xh1     out1 vcmi tail1 vbn boost1 gate1 vbp vbpc vdd 0 integrator1_half
Lout1   out1 vcm 1e3
Cout1   out1 0 2p
Vprobe1 boost1 gate1 dc 0 ac 0
Iprobe1 0 boost1 dc 0 ac 0

Itail2  vdd tail2 3.75u
Xh2     out2 vcmi tail2 vbn boost2 gate2 vbp vbpc vdd 0 integrator2_half
Lout2   out2 vcm 1e3
Cout2   out2 0 0.5p
Vprobe2 boost2 gate2 dc 0 ac 0
Iprobe2 0 boost2 dc 0 ac 0

.control
set num_threads=1
op
let value = v(xh1.fold)
set fold1_v = "$&value"
let value = v(boost1)
set boost1_v = "$&value"
let value = v(xh2.fold)
set fold2_v = "$&value"
let value = v(boost2)
set boost2_v = "$&value"

* Tian probe on each loop, voltage run then current run
alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
ac dec 40 10k 10g
set first = $curplot
let vfirst1 = v(boost1)
let ifirst1 = i(vprobe1)
let vfirst2 = v(boost2)
let ifirst2 = i(vprobe2)
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
ac dec 40 10k 10g
let loop1 = -1/(1 - 1/(2*({$first}.ifirst1*v(boost1) - {$first}.vfirst1*i(vprobe1)) + {$first}.vfirst1 + i(vprobe1)))
let loop2 = -1/(1 - 1/(2*({$first}.ifirst2*v(boost2) - {$first}.vfirst2*i(vprobe2)) + {$first}.vfirst2 + i(vprobe2)))
let loop1_db = db(loop1)
let loop2_db = db(loop2)
let loop1_deg = 180/pi*cph(loop1)
let loop2_deg = 180/pi*cph(loop2)
let gain1_db = loop1_db[0]
let gain2_db = loop2_db[0]
meas ac ugf1_hz when loop1_db=0 fall=1
meas ac phase1 find loop1_deg when loop1_db=0 fall=1
meas ac ugf2_hz when loop2_db=0 fall=1
meas ac phase2 find loop2_deg when loop2_db=0 fall=1

* Phase is continuous from 10 kHz, where the loop is at 180 degrees of
* inversion, so a margin outside 0 to 180 degrees is a wrong loop, not a
* wrap.
let ota1_booster_pm_deg = 180 + phase1
let ota2_booster_pm_deg = 180 + phase2
if ota1_booster_pm_deg < 0 or ota1_booster_pm_deg > 180
  echo "error: ota1 booster margin $&ota1_booster_pm_deg deg is outside 0 to 180"
  quit 1
end
if ota2_booster_pm_deg < 0 or ota2_booster_pm_deg > 180
  echo "error: ota2 booster margin $&ota2_booster_pm_deg deg is outside 0 to 180"
  quit 1
end
let ota1_booster_ugf_mhz = ugf1_hz/1e6
let ota2_booster_ugf_mhz = ugf2_hz/1e6

echo "ota1_booster_pm_deg = $&ota1_booster_pm_deg"
echo "ota1_booster_ugf_mhz = $&ota1_booster_ugf_mhz"
echo "ota1_booster_gain_db = $&gain1_db"
echo "ota1_fold_v = $fold1_v"
echo "ota1_boost_v = $boost1_v"
echo "ota2_booster_pm_deg = $&ota2_booster_pm_deg"
echo "ota2_booster_ugf_mhz = $&ota2_booster_ugf_mhz"
echo "ota2_booster_gain_db = $&gain2_db"
echo "ota2_fold_v = $fold2_v"
echo "ota2_boost_v = $boost2_v"
rusage time
.endc

.end
