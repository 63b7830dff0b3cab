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
let vsecond1 = v(boost1)
let isecond1 = i(vprobe1)
let vsecond2 = v(boost2)
let isecond2 = i(vprobe2)

* both runs to booster_post.py, which forms each loop gain and its margin
let vfirst1 = {$first}.vfirst1
let ifirst1 = {$first}.ifirst1
let vfirst2 = {$first}.vfirst2
let ifirst2 = {$first}.ifirst2
write booster_ac.raw vfirst1 ifirst1 vsecond1 isecond1 vfirst2 ifirst2 vsecond2 isecond2

echo "ota1_fold_v = $fold1_v"
echo "ota1_boost_v = $boost1_v"
echo "ota2_fold_v = $fold2_v"
echo "ota2_boost_v = $boost2_v"
rusage time
.endc

.end
