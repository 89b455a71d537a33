main and auxiliary OTA loop gains, differential and common mode, amplify and sample phases, in the stage network
.include $ROOT/ip/signal_path.sp
.include $ROOT/ip/calcomp.sp
.include $ROOT/ip/ota_main.sp
.include $ROOT/ip/ota_aux.sp
.include $ROOT/ip/switch_tg.sp
.include $ROOT/ip/trim_coupling.sp
.include $ROOT/ip/route_main.sp
.include $ROOT/ip/route_aux.sp
.include $ROOT/ip/calcomp_preamp.sp
.include $ROOT/ip/strongarm.sp
.include $ROOT/ip/gate_inv.sp
.include $ROOT/ip/gate_nand2.sp
.include $ROOT/ip/gate_nor2.sp

* supplies, bias and references
vsup vdd 0 {vdd}
iibm vdd ibm 10u
iiba vdd iba 10u
iibc vdd ibc 10u
vrp refp 0 1.3
vrn refn 0 0.5
vcms vcms 0 0.9
rcms vcms vcm 50
vsps vsp 0 0.9
vsns vsn 0 0.9

* phases held at DC, amplify phase first; p1e and p2e share the p1 and p2 sources
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* conversion at d = 0, trim code 16
vdz dacz 0 {vdd}
vdzb daczb 0 0
vdp dacp 0 0
vdpb dacpb 0 {vdd}
vdn dacn 0 0
vdnb dacnb 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vt4 t4 0 {vdd}
vt4b t4b 0 0
vt3 t3 0 0
vt3b t3b 0 {vdd}
vt2 t2 0 0
vt2b t2b 0 {vdd}
vt1 t1 0 0
vt1b t1b 0 {vdd}
vt0 t0 0 0
vt0b t0b 0 {vdd}

xpath vsp vsn refp refn vcm ibm iba p1 p1b p1 p1b p2 p2b p2 p2b
+ dacp dacpb dacz daczb dacn dacnb cal calb t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ drvmp drvmn drvap drvan outmp outmn outap outan resmp resmn resap resan vdd 0 signal_path

* calibration comparator on its taps, cycle A: CMa on the main outputs, CX on the auxiliary outputs
vplus plus 0 0
vaz az_en 0 0
vstb strobe_en 0 0
xcal outmp outmn outap outan refp refn vcm ibc p1 p1b p2 p2b p2 p2b plus az_en strobe_en cmp vdd 0 calcomp

* Main differential loop: Tian probe (series voltage plus shunt current) at each output.
vzp outmp drvmp dc 0 ac 0
vzn outmn drvmn dc 0 ac 0
izp 0 outmp dc 0 ac 0
izn 0 outmn dc 0 ac 0

* Main common-mode loop: it closes inside the cell, so it is found from the output common-mode impedance
* with the loop live and with the CMFB gate node held at AC ground (Blackman's formula, T = Zdead/Zcl - 1).
* The gate's share of the sense-capacitor current is restored from the live run.
icp 0 outmp dc 0 ac 0
icn 0 outmn dc 0 ac 0
cgz xpath.xmain.cmg gz 1e-18
vgz gz 0 0

* Auxiliary differential loop: Middlebrook probe (series voltage, shunt current) at each output.
vtp outap drvap dc 0 ac 0
vtn outan drvan dc 0 ac 0 180
itp 0 outap dc 0 ac 0
itn 0 outan dc 0 ac 0 180

* Auxiliary common-mode loop, from driving-point impedances at the outputs and at the CMFB sense node:
* T = -Z12 Z21 / (Z11 Z22)
iop 0 drvap dc 0 ac 0
ion 0 drvan dc 0 ac 0
icm 0 xpath.xaux.cmctl dc 0 ac 0

* Replica loops inside the cells: the main amplifier's servo that sets cmbias, and the auxiliary
* amplifier's half-circuit replica that sets cmref. Each is read from driving-point impedances at two
* nodes of the loop, T = -Z12 Z21 / (Z11 Z22).
irsa 0 xpath.xmain.replica dc 0 ac 0
irsb 0 xpath.cmbias_main dc 0 ac 0
irca 0 xpath.cmref_aux dc 0 ac 0
ircb 0 xpath.xaux.tr dc 0 ac 0

* Operating point of the switched-capacitor nodes
* The CMFB sense nodes hold their level by charge; behavioural sources give the level that the refresh
* settles to through 1e9 H chokes, which play no part above a few hertz. The virtual grounds, the trim
* array node and the comparator's summing nodes get vcm the same way.
bcmm ncmm 0 v = v(xpath.cmbias_main) + 0.5*(v(drvmp)+v(drvmn)) - v(vcm)
lcmm ncmm xpath.xmain.cmg 1e9
bcma ncma 0 v = v(xpath.cmref_aux) + 0.5*(v(drvap)+v(drvan)) - v(vcm)
lcma ncma xpath.xaux.cmctl 1e9
lgmp xpath.gmp vcm 1e9
lgmn xpath.gmn vcm 1e9
lgap xpath.gap vcm 1e9
lgan xpath.gan vcm 1e9
ltop xpath.xcc.topp vcm 1e9
lton xpath.xcc.topn vcm 1e9
lsp xcal.sp vcm 1e9
lsn xcal.sn vcm 1e9
.options rshunt=1e15

.csparam vddv = {vdd}

.control
set noaskquit
* Plots are referred to by number (ac1 to ac12), so keep the order of the analyses.
* Each measured name is preset in its plot first, because a failed meas leaves the old value.
save drvmp drvmn outmp outmn xpath.gmp xpath.gmn xpath.xmain.cmg vzp#branch vzn#branch vgz#branch
save drvap drvan outap outan xpath.gap xpath.gan xpath.xaux.cmctl vtp#branch vtn#branch
save xpath.xmain.replica xpath.cmbias_main xpath.cmref_aux xpath.xaux.tr

* main differential, voltage injection (ac1)
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 10 10k 5g
let tv = -(v(drvmp)-v(drvmn))/(v(outmp)-v(outmn))
let aol = db((v(drvmp)-v(drvmn))/(v(xpath.gmn)-v(xpath.gmp)))
let gain_main = 1e9
meas ac gain_main find aol at=10k

* main differential, current injection (ac2)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 10 10k 5g
let di = i(vzp) - i(vzn)
let ti = di/(2 - di)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_main.txt tdb tph
let ugf_main = -1
let ph_main = 1e9
meas ac ugf_main when tdb=0
meas ac ph_main find tph at=ugf_main
if ugf_main > 0 & ph_main < 1e8
  let pm_main = 180 + ph_main
  let ugf_main_mhz = ugf_main/1e6
  echo "pm_main_deg = $&pm_main"
  echo "ugf_main_mhz = $&ugf_main_mhz"
end
if ac1.gain_main < 1e8
  echo "gain_main_db = $&ac1.gain_main"
end
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* main common mode, amplify phase (ac3, ac4)
alter @icp[acmag] = 1
alter @icn[acmag] = 1
ac dec 10 10k 5g
let vo1 = 0.5*(v(drvmp)+v(drvmn))
let k = v(xpath.xmain.cmg)/vo1
alter cgz = 1
ac dec 10 10k 5g
let vo2 = 0.5*(v(drvmp)+v(drvmn))
let ig = i(vgz)
let tcm = 2*vo2/((2 - ac3.k*ig)*ac3.vo1) - 1
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
let ugf_cm = -1
let ph_cm = 1e9
meas ac ugf_cm when tcmdb=0
meas ac ph_cm find tcmph at=ugf_cm
set pm_cm_main_amp = -999
if ugf_cm > 0 & ph_cm < 1e8
  let pm_cm = 180 + ph_cm
  let ugf_cm_mhz = ugf_cm/1e6
  set pm_cm_main_amp = "$&pm_cm"
  echo "pm_cm_main_amp_deg = $&pm_cm"
  echo "ugf_cm_main_mhz = $&ugf_cm_mhz"
end

* main common mode, sample phase (ac5, ac6)
alter cgz = 1e-18
alter vp1 dc = $&vddv
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddv
ac dec 10 10k 5g
let vo1 = 0.5*(v(drvmp)+v(drvmn))
let k = v(xpath.xmain.cmg)/vo1
alter cgz = 1
ac dec 10 10k 5g
let vo2 = 0.5*(v(drvmp)+v(drvmn))
let ig = i(vgz)
let tcm = 2*vo2/((2 - ac5.k*ig)*ac5.vo1) - 1
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
let ugf_cm1 = -1
let ph_cm1 = 1e9
meas ac ugf_cm1 when tcmdb=0
meas ac ph_cm1 find tcmph at=ugf_cm1
set pm_cm_main_p1 = -999
if ugf_cm1 > 0 & ph_cm1 < 1e8
  let pm_cm1 = 180 + ph_cm1
  let ugf_cm1_mhz = ugf_cm1/1e6
  set pm_cm_main_p1 = "$&pm_cm1"
  echo "pm_cm_main_p1_deg = $&pm_cm1"
  echo "ugf_cm_main_p1_mhz = $&ugf_cm1_mhz"
end
if $pm_cm_main_amp > -900 & $pm_cm_main_p1 > -900
  let pm_cm_main_deg = 0.5*($pm_cm_main_amp + $pm_cm_main_p1 - abs($pm_cm_main_amp - $pm_cm_main_p1))
  echo "pm_cm_main_deg = $&pm_cm_main_deg"
end

* back to the amplify phase
alter cgz = 1e-18
alter @icp[acmag] = 0
alter @icn[acmag] = 0
alter vp1 dc = 0
alter vp1b dc = $&vddv
alter vp2 dc = $&vddv
alter vp2b dc = 0

* aux differential loop, voltage then current injection (ac7, ac8)
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
ac dec 10 10k 5g
let vx = v(outap) - v(outan)
let vy = v(drvap) - v(drvan)
let vi = v(xpath.gan) - v(xpath.gap)
let gain = vy / vi
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
ac dec 10 10k 5g
let iy = i(vtp) - i(vtn)
let tv = -ac7.vy / ac7.vx
let ti = iy / (1 - iy)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
wrdata loop_aux.txt tdm_db tdm_ph
let ugf_dm = -1
let ph_dm = 1e9
meas ac ugf_dm when tdm_db = 0
meas ac ph_dm find tdm_ph at = ugf_dm
if ugf_dm > 0 & ph_dm < 1e8
  let pm_aux_deg = 180 + ph_dm
  let ugf_aux_mhz = ugf_dm / 1e6
  echo "pm_aux_deg = $&pm_aux_deg"
  echo "ugf_aux_mhz = $&ugf_aux_mhz"
end
let gain_aux_db = db(ac7.gain[0])
let loop_dc_db = tdm_db[0]
echo "gain_aux_db = $&gain_aux_db"
echo "loop_gain_aux_dc_db = $&loop_dc_db"
alter @itp[acmag] = 0
alter @itn[acmag] = 0

* aux CM loop, amplify phase (ac9, ac10)
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 10 10k 5g
let z11 = 0.5*(v(drvap) + v(drvan))
let z21 = v(xpath.xaux.cmctl)
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @icm[acmag] = 1
ac dec 10 10k 5g
let z12 = 0.5*(v(drvap) + v(drvan))
let z22 = v(xpath.xaux.cmctl)
let tcm = -z12*ac9.z21 / (ac9.z11*z22)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let ugf_acm = -1
let ph_acm = 1e9
meas ac ugf_acm when tcm_db = 0
meas ac ph_acm find tcm_ph at = ugf_acm
set pm_cm_aux_amp = -999
if ugf_acm > 0 & ph_acm < 1e8
  let pm_cm_aux_amp_deg = 180 + ph_acm
  let ugf_cm_aux_mhz = ugf_acm / 1e6
  set pm_cm_aux_amp = "$&pm_cm_aux_amp_deg"
  echo "pm_cm_aux_amp_deg = $&pm_cm_aux_amp_deg"
  echo "ugf_cm_aux_mhz = $&ugf_cm_aux_mhz"
end
let cm_dc_db = tcm_db[0]
echo "cm_loop_aux_dc_db = $&cm_dc_db"
alter @icm[acmag] = 0

* aux CM loop with the p1 loads and switch states (ac11, ac12)
alter vp1 dc = $&vddv
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddv
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 10 10k 5g
let z11 = 0.5*(v(drvap) + v(drvan))
let z21 = v(xpath.xaux.cmctl)
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @icm[acmag] = 1
ac dec 10 10k 5g
let z12 = 0.5*(v(drvap) + v(drvan))
let z22 = v(xpath.xaux.cmctl)
let tcm1 = -z12*ac11.z21 / (ac11.z11*z22)
let tcm1_db = db(tcm1)
let tcm1_ph = 180/pi*cph(tcm1)
let ugf_acm1 = -1
let ph_acm1 = 1e9
meas ac ugf_acm1 when tcm1_db = 0
meas ac ph_acm1 find tcm1_ph at = ugf_acm1
set pm_cm_aux_p1 = -999
if ugf_acm1 > 0 & ph_acm1 < 1e8
  let pm_cm_aux_p1_deg = 180 + ph_acm1
  let ugf_cm_aux_p1_mhz = ugf_acm1 / 1e6
  set pm_cm_aux_p1 = "$&pm_cm_aux_p1_deg"
  echo "pm_cm_aux_p1_deg = $&pm_cm_aux_p1_deg"
  echo "ugf_cm_aux_p1_mhz = $&ugf_cm_aux_p1_mhz"
end
if $pm_cm_aux_amp > -900 & $pm_cm_aux_p1 > -900
  let pm_cm_aux_deg = 0.5*($pm_cm_aux_amp + $pm_cm_aux_p1 - abs($pm_cm_aux_amp - $pm_cm_aux_p1))
  echo "pm_cm_aux_deg = $&pm_cm_aux_deg"
end
* replica loops in the sample phase, then in the amplify phase
* pm_servo_main, p1 (ac13, ac14)
alter @irsa[acmag] = 1
ac dec 10 10k 5g
let z11 = v(xpath.xmain.replica)
let z21 = v(xpath.cmbias_main)
alter @irsa[acmag] = 0
alter @irsb[acmag] = 1
ac dec 10 10k 5g
alter @irsb[acmag] = 0
let z12 = v(xpath.xmain.replica)
let z22 = v(xpath.cmbias_main)
let trep = -z12*ac13.z21 / (ac13.z11*z22)
let trep_db = db(trep)
let trep_ph = 180/pi*cph(trep)
let ugf_rep = -1
let ph_rep = 1e9
meas ac ugf_rep when trep_db = 0
meas ac ph_rep find trep_ph at = ugf_rep
set pm_servo_main_p1 = -999
if ugf_rep > 0 & ph_rep < 1e8
  let pm_rep = 180 + ph_rep
  let ugf_rep_mhz = ugf_rep / 1e6
  set pm_servo_main_p1 = "$&pm_rep"
  echo "pm_servo_main_p1_deg = $&pm_rep"
  echo "ugf_pm_servo_main_p1_mhz = $&ugf_rep_mhz"
end

* pm_replica_aux, p1 (ac15, ac16)
alter @irca[acmag] = 1
ac dec 10 10k 5g
let z11 = v(xpath.cmref_aux)
let z21 = v(xpath.xaux.tr)
alter @irca[acmag] = 0
alter @ircb[acmag] = 1
ac dec 10 10k 5g
alter @ircb[acmag] = 0
let z12 = v(xpath.cmref_aux)
let z22 = v(xpath.xaux.tr)
let trep = -z12*ac15.z21 / (ac15.z11*z22)
let trep_db = db(trep)
let trep_ph = 180/pi*cph(trep)
let ugf_rep = -1
let ph_rep = 1e9
meas ac ugf_rep when trep_db = 0
meas ac ph_rep find trep_ph at = ugf_rep
set pm_replica_aux_p1 = -999
if ugf_rep > 0 & ph_rep < 1e8
  let pm_rep = 180 + ph_rep
  let ugf_rep_mhz = ugf_rep / 1e6
  set pm_replica_aux_p1 = "$&pm_rep"
  echo "pm_replica_aux_p1_deg = $&pm_rep"
  echo "ugf_pm_replica_aux_p1_mhz = $&ugf_rep_mhz"
end

alter vp1 dc = 0
alter vp1b dc = $&vddv
alter vp2 dc = $&vddv
alter vp2b dc = 0

* pm_servo_main, amp (ac17, ac18)
alter @irsa[acmag] = 1
ac dec 10 10k 5g
let z11 = v(xpath.xmain.replica)
let z21 = v(xpath.cmbias_main)
alter @irsa[acmag] = 0
alter @irsb[acmag] = 1
ac dec 10 10k 5g
alter @irsb[acmag] = 0
let z12 = v(xpath.xmain.replica)
let z22 = v(xpath.cmbias_main)
let trep = -z12*ac17.z21 / (ac17.z11*z22)
let trep_db = db(trep)
let trep_ph = 180/pi*cph(trep)
let ugf_rep = -1
let ph_rep = 1e9
meas ac ugf_rep when trep_db = 0
meas ac ph_rep find trep_ph at = ugf_rep
set pm_servo_main_amp = -999
if ugf_rep > 0 & ph_rep < 1e8
  let pm_rep = 180 + ph_rep
  let ugf_rep_mhz = ugf_rep / 1e6
  set pm_servo_main_amp = "$&pm_rep"
  echo "pm_servo_main_amp_deg = $&pm_rep"
  echo "ugf_pm_servo_main_amp_mhz = $&ugf_rep_mhz"
end

* pm_replica_aux, amp (ac19, ac20)
alter @irca[acmag] = 1
ac dec 10 10k 5g
let z11 = v(xpath.cmref_aux)
let z21 = v(xpath.xaux.tr)
alter @irca[acmag] = 0
alter @ircb[acmag] = 1
ac dec 10 10k 5g
alter @ircb[acmag] = 0
let z12 = v(xpath.cmref_aux)
let z22 = v(xpath.xaux.tr)
let trep = -z12*ac19.z21 / (ac19.z11*z22)
let trep_db = db(trep)
let trep_ph = 180/pi*cph(trep)
let ugf_rep = -1
let ph_rep = 1e9
meas ac ugf_rep when trep_db = 0
meas ac ph_rep find trep_ph at = ugf_rep
set pm_replica_aux_amp = -999
if ugf_rep > 0 & ph_rep < 1e8
  let pm_rep = 180 + ph_rep
  let ugf_rep_mhz = ugf_rep / 1e6
  set pm_replica_aux_amp = "$&pm_rep"
  echo "pm_replica_aux_amp_deg = $&pm_rep"
  echo "ugf_pm_replica_aux_amp_mhz = $&ugf_rep_mhz"
end
if $pm_servo_main_p1 > -900 & $pm_servo_main_amp > -900
  let lower = 0.5*($pm_servo_main_p1 + $pm_servo_main_amp - abs($pm_servo_main_p1 - $pm_servo_main_amp))
  echo "pm_servo_main_deg = $&lower"
end
if $pm_replica_aux_p1 > -900 & $pm_replica_aux_amp > -900
  let lower = 0.5*($pm_replica_aux_p1 + $pm_replica_aux_amp - abs($pm_replica_aux_p1 - $pm_replica_aux_amp))
  echo "pm_replica_aux_deg = $&lower"
end
* CPU time of the analyses, for the README
rusage time
.endc
.end
