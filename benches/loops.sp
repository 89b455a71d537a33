main and auxiliary OTA loop gains, differential and common mode, amplify and sample phases

* supplies and phases, shared by both fixtures
vsup vdd 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* main OTA fixture, references
vdda vdda 0 {vdd}
iib vdda ib 10u
vcms vcms 0 0.9
rcms vcms vcm 50
vauxs vauxs 0 0.9
rauxs vauxs aux 100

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
lsa sa vcm 1e9

* side b (inn, feedback from outp)
xcsb sb bsb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfb sb bfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1b bsb vcm p2 p2b vdd 0 switch_tg
xs2b bsb vcm p1 p1b vdd 0 switch_tg
xs3b bfb yp p2 p2b vdd 0 switch_tg
xs4b bfb vcm p1 p1b vdd 0 switch_tg
xs5b sb vcm p1 p1b vdd 0 switch_tg
lsb sb vcm 1e9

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

* auxiliary OTA fixture, references and bias
* Its nodes carry the prefix a, since both fixtures share one deck.
vcmsa avcms 0 0.9
rvcm avcms avcm 50
vins avins 0 0.9
rinp avins avinp 100
rinn avins avinn 100
vmain amain 0 0.9
rmainp amain amainp 200
rmainn amain amainn 200
iref vdd aib 10u

xaux ainp ainn aoutp aoutn avcm aib p1 p1b p2 p2b vdd 0 ota_aux
xwirea ainp ainn aoutp aoutn 0 ota_aux_wires

* Middlebrook probe (series voltage, shunt current) in the wire from each output to its feedback switch
vtp afbp aoutp dc 0 ac 0
vtn afbn aoutn dc 0 ac 0 180
itp 0 afbp dc 0 ac 0
itn 0 afbn dc 0 ac 0 180

* the CM loop closes inside the block, so it is read from driving-point impedances
* at the outputs and at the CMFB sense node: T = -Z12 Z21 / (Z11 Z22)
iop 0 aoutp dc 0 ac 0
ion 0 aoutn dc 0 ac 0
icm 0 xaux.cmctl dc 0 ac 0

* DC path for the CMFB sense node. The switched capacitors hold no DC state, so
* the node is tied through 10 Mohm (near the refresh, 1/(f C)) to the level it settles to.
bcmdc acmdc 0 v = 0.5*(v(aoutp)+v(aoutn)) - v(avcm) + v(xaux.cmref)
rcmdc acmdc xaux.cmctl 1e7

* DC feedback through 1 Gohm
rdcvp ainp avcm 1e9
rdcvn ainn avcm 1e9
rdcfp ainp abfp 1e9
rdcfn ainn abfn 1e9

* network at inp: Cs2, Cf2 and Cc of 400 fF each
xcsp1 ainp absp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp2 ainp absp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp3 ainp absp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp4 ainp absp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsdsp absp avcm p2 p2b vdd 0 switch_tg
xsisp absp avinp p1 p1b vdd 0 switch_tg
xcfp1 ainp abfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp2 ainp abfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp3 ainp abfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp4 ainp abfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsffp abfp afbn p2 p2b vdd 0 switch_tg
xsifp abfp avinp p1 p1b vdd 0 switch_tg
xccp1 ainp amainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccp2 ainp amainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccp3 ainp amainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccp4 ainp amainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsrstp ainp avcm p1 p1b vdd 0 switch_tg

* loads at outp: adder CA to the crossed main output, comparator input
xsaap aoutp acap p2 p2b vdd 0 switch_tg
xcap1 acap acmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap2 acap acmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap3 acap acmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap4 acap acmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap5 acap acmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsamp acmp amainn p2 p2b vdd 0 switch_tg
xsxp aoutp acxp p2 p2b vdd 0 switch_tg
xcxp acxp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rcapa acap avcm 1e12
rcmp acmp avcm 1e12
rcxp acxp avcm 1e12

* network at inn: Cs2, Cf2 and Cc of 400 fF each
xcsn1 ainn absn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn2 ainn absn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn3 ainn absn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn4 ainn absn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsdsn absn avcm p2 p2b vdd 0 switch_tg
xsisn absn avinn p1 p1b vdd 0 switch_tg
xcfn1 ainn abfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn2 ainn abfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn3 ainn abfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn4 ainn abfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsffn abfn afbp p2 p2b vdd 0 switch_tg
xsifn abfn avinn p1 p1b vdd 0 switch_tg
xccn1 ainn amainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn2 ainn amainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn3 ainn amainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn4 ainn amainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsrstn ainn avcm p1 p1b vdd 0 switch_tg

* loads at outn: adder CA to the crossed main output, comparator input
xsaan aoutn acan p2 p2b vdd 0 switch_tg
xcan1 acan acmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan2 acan acmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan3 acan acmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan4 acan acmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan5 acan acmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsamn acmn amainp p2 p2b vdd 0 switch_tg
xsxn aoutn acxn p2 p2b vdd 0 switch_tg
xcxn acxn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rcana acan avcm 1e12
rcmn acmn avcm 1e12
rcxn acxn avcm 1e12

* outputs shorted in p1
xshort aoutp aoutn p1 p1b vdd 0 switch_tg

.csparam vddv = {vdd}

.control
set noaskquit
* Plots are referred to by number (ac1 to ac12), so keep the order of the analyses.
* Each measured name is preset in its plot first, because a failed meas leaves the old value.
save op on yp yn sa sb xota.cmg vzp#branch vzn#branch vgz#branch
save aoutp aoutn afbp afbn ainp ainn xaux.cmctl vtp#branch vtn#branch

* main differential, voltage injection (ac1)
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 20 100 10g
let tv = -(v(op)-v(on))/(v(yp)-v(yn))
let aol = db((v(op)-v(on))/(v(sa)-v(sb)))
let gain_main = 1e9
meas ac gain_main find aol at=1k

* main differential, current injection (ac2)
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
ac dec 20 10k 10g
let vx = v(afbp) - v(afbn)
let vy = v(aoutp) - v(aoutn)
let vi = v(ainp) - v(ainn)
let gain = vy / vi
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
ac dec 20 10k 10g
let iy = i(vtp) - i(vtn)
let tv = -ac7.vy / ac7.vx
let ti = iy / (1 - iy)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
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
ac dec 20 10k 10g
let z11 = 0.5*(v(aoutp) + v(aoutn))
let z21 = v(xaux.cmctl)
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 10k 10g
let z12 = 0.5*(v(aoutp) + v(aoutn))
let z22 = v(xaux.cmctl)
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
ac dec 20 10k 10g
let z11 = 0.5*(v(aoutp) + v(aoutn))
let z21 = v(xaux.cmctl)
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 10k 10g
let z12 = 0.5*(v(aoutp) + v(aoutn))
let z22 = v(xaux.cmctl)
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
.endc
.end
