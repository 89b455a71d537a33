replica loops of both amplifiers: the main amplifier's servo that sets cmbias, the auxiliary amplifier's cmref replica
.include $ROOT/ip/ota_main.sp
.include $ROOT/ip/ota_aux.sp
.include $ROOT/ip/switch_tg.sp

* supplies, bias and references
vsup vdd 0 {vdd}
iibm vdd ibm 10u
iiba vdd iba 10u
vcms vcms 0 0.9
rcms vcms vcm 50

* phases held at DC, sample phase first
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* Each amplifier has its inputs on vcm through 1e9 H chokes, which play no part above a few hertz,
* its CMFB sense node at the level the refresh settles to, and its amplify-phase load.
xmain mip min mop mon vcm ibm p1 p1b p2 p2b mserv mservg vdd 0 ota_main
lmp mip vcm 1e9
lmn min vcm 1e9
cmp mop 0 1.2p
cmn mon 0 1.2p
bcmm ncmm 0 v = v(mserv) + 0.5*(v(mop)+v(mon)) - v(vcm)
lcmm ncmm xmain.cmg 1e9

xaux aip ain aop aon vcm iba p1 p1b p2 p2b aref arefg vdd 0 ota_aux
lap aip vcm 1e9
lan ain vcm 1e9
cap aop 0 0.9p
can aon 0 0.9p
bcma ncma 0 v = v(aref) + 0.5*(v(aop)+v(aon)) - v(vcm)
lcma ncma xaux.cmctl 1e9

* Middlebrook probes (series voltage, shunt current) between each replica's output and the gate it drives
vsm mservg mserv dc 0 ac 0
ism 0 mservg dc 0 ac 0
vsa arefg aref dc 0 ac 0
isa 0 arefg dc 0 ac 0

.csparam vddv = {vdd}

.control
set noaskquit
* Plots are referred to by number, so keep the order of the analyses.
save mserv mservg aref arefg vsm#branch vsa#branch

* pm_servo_main, p1 (ac1, ac2)
alter @vsm[acmag] = 1
ac dec 10 10k 5g
let tv = -v(mserv)/v(mservg)
alter @vsm[acmag] = 0
alter @ism[acmag] = 1
ac dec 10 10k 5g
alter @ism[acmag] = 0
let iy = i(vsm)
let ti = iy/(1 - iy)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = -1
let ph = 1e9
meas ac ugf when tdb = 0
meas ac ph find tph at = ugf
let dc_db = tdb[0]
let dc_ph = tph[0]
echo "pm_servo_main_p1_dc_db = $&dc_db"
echo "pm_servo_main_p1_dc_phase_deg = $&dc_ph"
set pm_servo_main_p1 = -999
if ugf > 0 & ph < 1e8
  let pm = 180 + ph
  let ugf_mhz = ugf/1e6
  set pm_servo_main_p1 = "$&pm"
  echo "pm_servo_main_p1_deg = $&pm"
  echo "ugf_pm_servo_main_p1_mhz = $&ugf_mhz"
end

* pm_replica_aux, p1 (ac3, ac4)
alter @vsa[acmag] = 1
ac dec 10 10k 5g
let tv = -v(aref)/v(arefg)
alter @vsa[acmag] = 0
alter @isa[acmag] = 1
ac dec 10 10k 5g
alter @isa[acmag] = 0
let iy = i(vsa)
let ti = iy/(1 - iy)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = -1
let ph = 1e9
meas ac ugf when tdb = 0
meas ac ph find tph at = ugf
let dc_db = tdb[0]
let dc_ph = tph[0]
echo "pm_replica_aux_p1_dc_db = $&dc_db"
echo "pm_replica_aux_p1_dc_phase_deg = $&dc_ph"
set pm_replica_aux_p1 = -999
if ugf > 0 & ph < 1e8
  let pm = 180 + ph
  let ugf_mhz = ugf/1e6
  set pm_replica_aux_p1 = "$&pm"
  echo "pm_replica_aux_p1_deg = $&pm"
  echo "ugf_pm_replica_aux_p1_mhz = $&ugf_mhz"
end

* amplify phase
alter vp1 dc = 0
alter vp1b dc = $&vddv
alter vp2 dc = $&vddv
alter vp2b dc = 0

* pm_servo_main, amp (ac5, ac6)
alter @vsm[acmag] = 1
ac dec 10 10k 5g
let tv = -v(mserv)/v(mservg)
alter @vsm[acmag] = 0
alter @ism[acmag] = 1
ac dec 10 10k 5g
alter @ism[acmag] = 0
let iy = i(vsm)
let ti = iy/(1 - iy)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = -1
let ph = 1e9
meas ac ugf when tdb = 0
meas ac ph find tph at = ugf
let dc_db = tdb[0]
let dc_ph = tph[0]
echo "pm_servo_main_amp_dc_db = $&dc_db"
echo "pm_servo_main_amp_dc_phase_deg = $&dc_ph"
set pm_servo_main_amp = -999
if ugf > 0 & ph < 1e8
  let pm = 180 + ph
  let ugf_mhz = ugf/1e6
  set pm_servo_main_amp = "$&pm"
  echo "pm_servo_main_amp_deg = $&pm"
  echo "ugf_pm_servo_main_amp_mhz = $&ugf_mhz"
end

* pm_replica_aux, amp (ac7, ac8)
alter @vsa[acmag] = 1
ac dec 10 10k 5g
let tv = -v(aref)/v(arefg)
alter @vsa[acmag] = 0
alter @isa[acmag] = 1
ac dec 10 10k 5g
alter @isa[acmag] = 0
let iy = i(vsa)
let ti = iy/(1 - iy)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = -1
let ph = 1e9
meas ac ugf when tdb = 0
meas ac ph find tph at = ugf
let dc_db = tdb[0]
let dc_ph = tph[0]
echo "pm_replica_aux_amp_dc_db = $&dc_db"
echo "pm_replica_aux_amp_dc_phase_deg = $&dc_ph"
set pm_replica_aux_amp = -999
if ugf > 0 & ph < 1e8
  let pm = 180 + ph
  let ugf_mhz = ugf/1e6
  set pm_replica_aux_amp = "$&pm"
  echo "pm_replica_aux_amp_deg = $&pm"
  echo "ugf_pm_replica_aux_amp_mhz = $&ugf_mhz"
end

* each row takes the lower margin of the two phases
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
