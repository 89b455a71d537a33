auxiliary OTA loops, DC gain and output swing

* supply, references and bias
vdd vdd 0 {vdd}
vcms vcms 0 0.9
rvcm vcms vcm 50
vins vins 0 0.9
rinp vins vinp 100
rinn vins vinn 100
vmain vmain 0 0.9
rmainp vmain mainp 200
rmainn vmain mainn 200
iref vdd ib 10u

* phases held by DC levels, amplify phase first
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xaux inp inn outp outn vcm ib p1 p1b p2 p2b vdd 0 ota_aux
xwire inp inn outp outn 0 ota_aux_wires

* Middlebrook probe (series voltage, shunt current) in the wire from each output to its feedback switch
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0 180
itp 0 fbp dc 0 ac 0
itn 0 fbn dc 0 ac 0 180

* the CM loop closes inside the block, so it is read from driving-point impedances
* at the outputs and at the CMFB sense node: T = -Z12 Z21 / (Z11 Z22)
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
icm 0 xaux.cmctl dc 0 ac 0

* DC path for the CMFB sense node. The switched capacitors hold no DC state, so
* the node is tied through 10 Mohm (near the refresh, 1/(f C)) to the level it settles to.
bcmdc cmdc 0 v = 0.5*(v(outp)+v(outn)) - v(vcm) + v(xaux.cmref)
rcmdc cmdc xaux.cmctl 1e7

* DC feedback through 1 Gohm, with a differential offset for the swing sweep
vos vosp vcm dc 0
rdcvp inp vosp 1e9
rdcvn inn vcm 1e9
rdcfp inp bfp 1e9
rdcfn inn bfn 1e9

* network at inp: Cs2, Cf2 and Cc of 400 fF each
xcsp1 inp bsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp2 inp bsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp3 inp bsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp4 inp bsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsdsp bsp vcm p2 p2b vdd 0 switch_tg
xsisp bsp vinp p1 p1b vdd 0 switch_tg
xcfp1 inp bfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp2 inp bfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp3 inp bfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfp4 inp bfp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsffp bfp fbn p2 p2b vdd 0 switch_tg
xsifp bfp vinp p1 p1b vdd 0 switch_tg
xccp1 inp mainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccp2 inp mainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccp3 inp mainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccp4 inp mainp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsrstp inp vcm p1 p1b vdd 0 switch_tg

* loads at outp: adder CA to the crossed main output, comparator input
xsaap outp cap p2 p2b vdd 0 switch_tg
xcap1 cap cmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap2 cap cmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap3 cap cmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap4 cap cmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcap5 cap cmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsamp cmp mainn p2 p2b vdd 0 switch_tg
xsxp outp cxp p2 p2b vdd 0 switch_tg
xcxp cxp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rcap cap vcm 1e12
rcmp cmp vcm 1e12
rcxp cxp vcm 1e12

* network at inn: Cs2, Cf2 and Cc of 400 fF each
xcsn1 inn bsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn2 inn bsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn3 inn bsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn4 inn bsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsdsn bsn vcm p2 p2b vdd 0 switch_tg
xsisn bsn vinn p1 p1b vdd 0 switch_tg
xcfn1 inn bfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn2 inn bfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn3 inn bfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcfn4 inn bfn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsffn bfn fbp p2 p2b vdd 0 switch_tg
xsifn bfn vinn p1 p1b vdd 0 switch_tg
xccn1 inn mainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn2 inn mainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn3 inn mainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn4 inn mainn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsrstn inn vcm p1 p1b vdd 0 switch_tg

* loads at outn: adder CA to the crossed main output, comparator input
xsaan outn can p2 p2b vdd 0 switch_tg
xcan1 can cmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan2 can cmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan3 can cmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan4 can cmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcan5 can cmn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsamn cmn mainp p2 p2b vdd 0 switch_tg
xsxn outn cxn p2 p2b vdd 0 switch_tg
xcxn cxn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rcan can vcm 1e12
rcmn cmn vcm 1e12
rcxn cxn vcm 1e12

* outputs shorted in p1
xshort outp outn p1 p1b vdd 0 switch_tg

.control
* plots are referred to as ac1, ac3 and ac5, so keep the order of the analyses
save outp outn fbp fbn inp inn vdd xaux.cmctl vtp#branch vtn#branch vdd#branch

* differential loop, voltage then current injection
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
ac dec 20 10k 10g
let vx = v(fbp) - v(fbn)
let vy = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let gain = vy / vi
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
ac dec 20 10k 10g
let iy = i(vtp) - i(vtn)
let tv = -ac1.vy / ac1.vx
let ti = iy / (1 - iy)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_dm when tdm_db = 0
meas ac ph_dm find tdm_ph at = ugf_dm
let pm_aux_deg = 180 + ph_dm
let ugf_aux_mhz = ugf_dm / 1e6
let gain_aux_db = db(ac1.gain[0])
let loop_dc_db = tdm_db[0]
echo "pm_aux_deg = $&pm_aux_deg"
echo "ugf_aux_mhz = $&ugf_aux_mhz"
echo "gain_aux_db = $&gain_aux_db"
echo "loop_gain_dc_db = $&loop_dc_db"
alter @itp[acmag] = 0
alter @itn[acmag] = 0

* CM loop, amplify phase
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 10k 10g
let z11 = 0.5*(v(outp) + v(outn))
let z21 = v(xaux.cmctl)
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 10k 10g
let z12 = 0.5*(v(outp) + v(outn))
let z22 = v(xaux.cmctl)
let tcm = -z12*ac3.z21 / (ac3.z11*z22)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm when tcm_db = 0
meas ac ph_cm find tcm_ph at = ugf_cm
let pm_cm_aux_deg = 180 + ph_cm
let ugf_cm_aux_mhz = ugf_cm / 1e6
let cm_dc_db = tcm_db[0]
alter @icm[acmag] = 0
echo "pm_cm_aux_deg = $&pm_cm_aux_deg"
echo "ugf_cm_aux_mhz = $&ugf_cm_aux_mhz"
echo "cm_loop_dc_db = $&cm_dc_db"

* supply current, amplify phase
tran 0.1n 300n
meas tran iavg avg i(vdd) from = 100n to = 300n
let idd_aux_ua = -iavg*1e6
let vddv = v(vdd)[0]
set vddval = "$&vddv"
echo "idd_aux_ua = $&idd_aux_ua"

* CM loop with the p1 loads and switch states
alter vp1 dc = $vddval
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $vddval
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 10k 10g
let z11 = 0.5*(v(outp) + v(outn))
let z21 = v(xaux.cmctl)
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 10k 10g
let z12 = 0.5*(v(outp) + v(outn))
let z22 = v(xaux.cmctl)
let tcm1 = -z12*ac5.z21 / (ac5.z11*z22)
let tcm1_db = db(tcm1)
let tcm1_ph = 180/pi*cph(tcm1)
meas ac ugf_cm1 when tcm1_db = 0
meas ac ph_cm1 find tcm1_ph at = ugf_cm1
let pm_cm_aux_p1_deg = 180 + ph_cm1
let ugf_cm_aux_p1_mhz = ugf_cm1 / 1e6
echo "pm_cm_aux_p1_deg = $&pm_cm_aux_p1_deg"
echo "ugf_cm_aux_p1_mhz = $&ugf_cm_aux_p1_mhz"

alter @icm[acmag] = 0
alter vp1 dc = 0
alter vp1b dc = $vddval
alter vp2 dc = $vddval
alter vp2b dc = 0

* swing: small-signal gain at 10 kHz against the differential output, stepped by the offset
* Shell variables carry the results, since vectors stay in the plot of their analysis.
* Never name one gmin: set gmin changes the simulator option.
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
set ghigh = 0
set glow = 1e9
set vodmax = 0
set vodmin = 0
set offset = -0.4
while $offset < 0.41
  alter vos dc = $offset
  op
  let vod = v(outp) - v(outn)
  set vodval = "$&vod"
  ac lin 1 10k 10k
  let g = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set gval = "$&g"
  if $gval > $ghigh
    set ghigh = $gval
  end
  if abs($vodval) <= 0.3
    if $gval < $glow
      set glow = $gval
    end
  end
  if $vodval > $vodmax
    set vodmax = $vodval
  end
  if $vodval < $vodmin
    set vodmin = $vodval
  end
  let next = $offset + 0.04
  set offset = "$&next"
end
let swing_ok = ($vodmax >= 0.3) * ($vodmin <= -0.3) * ($glow >= 0.5*$ghigh)
let swing_gain_min_db = db($glow)
let swing_gain_peak_db = db($ghigh)
echo "swing_ok = $&swing_ok"
echo "swing_gain_min_db = $&swing_gain_min_db"
echo "swing_gain_peak_db = $&swing_gain_peak_db"
echo "swing_vod_min = $vodmin"
echo "swing_vod_max = $vodmax"
.endc
.end
