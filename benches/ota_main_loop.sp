ota_main loop gain, gain and supply current in the amplify and sample phases

* supplies and references
vsup vdd 0 {vdd}
vdda vdda 0 {vdd}
iib vdda ib 10u
vcms vcms 0 0.9
rcms vcms vcm 50
vauxs vauxs 0 0.9
rauxs vauxs aux 100

* phases held at DC, amplify phase first
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* amplifier and wire estimate
xota sa sb op on vcm ib p1 p1b p2 p2b vdda 0 ota_main
xwire sa sb op on 0 ota_main_wires

* Differential loop: Tian probe (series voltage plus shunt current) at each output, exact under loading.
vzp yp op dc 0 ac 0
vzn yn on dc 0 ac 0
izp 0 yp dc 0 ac 0
izn 0 yn dc 0 ac 0

* Common-mode loop: it closes inside the cell, so it is found from the output common-mode impedance
* with the loop live and with the CMFB gate node held at AC ground (Blackman's formula, T = Zdead/Zcl - 1).
* The gate's share of the sense-capacitor current is restored from the live run.
icp 0 yp dc 0 ac 0
icn 0 yn dc 0 ac 0
cgz xota.cmg gz 1e-18
vgz gz 0 0

* The CMFB holds vcmg - vocm = vbias - vcm by charge. This source gives the operating point that
* charge, through a 1e9 H choke, so it plays no part above a few hertz.
bcm ncm 0 v = v(xota.cmbias) + 0.5*(v(op)+v(on)) - v(vcm)
lcm ncm xota.cmg 1e9

* feedback network, side a (inp, feedback from outn)
xcsa sa bsa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfa sa bfa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1a bsa vcm p2 p2b vdd 0 switch_tg
xs2a bsa vcm p1 p1b vdd 0 switch_tg
xs3a bfa yn p2 p2b vdd 0 switch_tg
xs4a bfa vcm p1 p1b vdd 0 switch_tg
xs5a sa vcm p1 p1b vdd 0 switch_tg
lsa sa nofa 1e9

* side b (inn, feedback from outp)
xcsb sb bsb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfb sb bfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1b bsb vcm p2 p2b vdd 0 switch_tg
xs2b bsb vcm p1 p1b vdd 0 switch_tg
xs3b bfb yp p2 p2b vdd 0 switch_tg
xs4b bfb vcm p1 p1b vdd 0 switch_tg
xs5b sb vcm p1 p1b vdd 0 switch_tg
lsb sb nofb 1e9

* input offset for the open-loop transfer at the swing limits
vofa nofa vcm dc 0
eofb nofb vcm nofa vcm -1

* amplify-phase loads per side: adder, coupling, comparator
xsap yp cap p2 p2b vdd 0 switch_tg
xcap cap aux sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsan yn can p2 p2b vdd 0 switch_tg
xcan can aux sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xscp yp ccp p2 p2b vdd 0 switch_tg wn=4 wp=8
xccp ccp aux sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xscn yn ccn p2 p2b vdd 0 switch_tg wn=4 wp=8
xccn ccn aux sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xskp yp ckp p2 p2b vdd 0 switch_tg wn=2 wp=4
xckp ckp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xskn yn ckn p2 p2b vdd 0 switch_tg wn=2 wp=4
xckn ckn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rcap cap aux 1e12
rcan can aux 1e12
rccp ccp aux 1e12
rccn ccn aux 1e12
rckp ckp 0 1e12
rckn ckn 0 1e12

* sample-phase output short
xsh yp yn p1 p1b vdd 0 switch_tg wn=12 wp=24

.csparam vddv = {vdd}

.control
set noaskquit

* differential, voltage injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 20 100 10g
let tv = -(v(op)-v(on))/(v(yp)-v(yn))
let aol = db((v(op)-v(on))/(v(sa)-v(sb)))
meas ac gain_main find aol at=1k

* differential, current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 20 100 10g
let di = i(vzp) - i(vzn)
let ti = di/(2 - di)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_main when tdb=0
meas ac ph_main find tph at=ugf_main
let pm_main = 180 + ph_main
let ugf_main_mhz = ugf_main/1e6
echo "pm_main_deg = $&pm_main"
echo "ugf_main_mhz = $&ugf_main_mhz"
echo "gain_main_db = $&ac1.gain_main"
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* open-loop gain where one output is at 1.3 V and the other at 0.5 V
dc vofa -3m 3m 2u
let vod = v(op) - v(on)
let slope = deriv(vod)/2
meas dc g_hi find slope when vod=0.8
meas dc g_lo find slope when vod=-0.8
let gain_swing_db = db(min(g_hi, g_lo))
echo "gain_swing_db = $&gain_swing_db"

* common mode, amplify phase
alter @icp[acmag] = 1
alter @icn[acmag] = 1
ac dec 20 100 10g
let vo1 = 0.5*(v(op)+v(on))
let k = v(xota.cmg)/vo1
alter cgz = 1
ac dec 20 100 10g
let vo2 = 0.5*(v(op)+v(on))
let ig = i(vgz)
let tcm = 2*vo2/((2 - ac3.k*ig)*ac3.vo1) - 1
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac ugf_cm when tcmdb=0
meas ac ph_cm find tcmph at=ugf_cm
let pm_cm = 180 + ph_cm
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_cm_main_deg = $&pm_cm"
echo "ugf_cm_main_mhz = $&ugf_cm_mhz"

* common mode, sample phase
alter cgz = 1e-18
alter vp1 dc = $&vddv
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddv
ac dec 20 100 10g
let vo1 = 0.5*(v(op)+v(on))
let k = v(xota.cmg)/vo1
alter cgz = 1
ac dec 20 100 10g
let vo2 = 0.5*(v(op)+v(on))
let ig = i(vgz)
let tcm = 2*vo2/((2 - ac5.k*ig)*ac5.vo1) - 1
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac ugf_cm1 when tcmdb=0
meas ac ph_cm1 find tcmph at=ugf_cm1
let pm_cm1 = 180 + ph_cm1
let ugf_cm1_mhz = ugf_cm1/1e6
echo "pm_cm_main_p1_deg = $&pm_cm1"
echo "ugf_cm_main_p1_mhz = $&ugf_cm1_mhz"

* supply current, amplify phase
alter cgz = 1e-18
alter @icp[acmag] = 0
alter @icn[acmag] = 0
alter vp1 dc = 0
alter vp1b dc = $&vddv
alter vp2 dc = $&vddv
alter vp2b dc = 0
* the chokes only serve the AC runs; short ones keep the transient step size sane
foreach name lsa lsb lcm
  alter $name = 1u
end
save vdda#branch
tran 0.1n 200n
meas tran iavg avg i(vdda) from=100n to=200n
let idd_main_ua = -iavg*1e6

echo "idd_main_ua = $&idd_main_ua"
.endc
.end
