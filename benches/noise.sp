input-referred noise of the stage, amplify-phase .noise plus sampled kT/C (an estimate)

* supplies, bias and references
vsup vdd 0 {vdd}
iibm vdd ibm 10u
iiba vdd iba 10u
vcms vcm 0 0.9

* phases held at DC, amplify phase (p1e and p2e share the p1 and p2 sources)
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* DAC level for d = 0, with a differential source that serves as the noise input
vdac dac 0 dc 0 ac 1
edacp dacp vcm dac 0 0.5
edacn dacn vcm dac 0 -0.5
vins vin 0 0.9

* main network, p side
xcs1p bs1p gmp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf1p bf1p gmp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss1p vin bs1p p1 p1b vdd 0 switch_tg
xsd1pz dacp bs1p p2 p2b vdd 0 switch_tg
xsf1ps vin bf1p p1 p1b vdd 0 switch_tg
xsf1pa outmp bf1p p2 p2b vdd 0 switch_tg
xst1p gmp vcm p1 p1b vdd 0 switch_tg

* main network, n side
xcs1n bs1n gmn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf1n bf1n gmn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss1n vin bs1n p1 p1b vdd 0 switch_tg
xsd1nz dacn bs1n p2 p2b vdd 0 switch_tg
xsf1ns vin bf1n p1 p1b vdd 0 switch_tg
xsf1na outmn bf1n p2 p2b vdd 0 switch_tg
xst1n gmn vcm p1 p1b vdd 0 switch_tg

* main amplifier
xmain gmn gmp outmp outmn vcm ibm p1 p1b p2 p2b vdd 0 ota_main
xmainw gmn gmp outmp outmn 0 ota_main_wires
xshm outmp outmn p1 p1b vdd 0 switch_tg

* auxiliary network, p side
xcs2p0 bs2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2p1 bs2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2p0 bf2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2p1 bf2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss2p vin bs2p p1 p1b vdd 0 switch_tg wn=16 wp=32
xsd2pz dacp bs2p p2 p2b vdd 0 switch_tg wn=16 wp=32
xsf2ps vin bf2p p1 p1b vdd 0 switch_tg wn=16 wp=32
xsf2pa outap bf2p p2 p2b vdd 0 switch_tg wn=16 wp=32
xst2p gap vcm p1 p1b vdd 0 switch_tg
xccp0 outmp gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccp1 outmp gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* auxiliary network, n side
xcs2n0 bs2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2n1 bs2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2n0 bf2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2n1 bf2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss2n vin bs2n p1 p1b vdd 0 switch_tg wn=16 wp=32
xsd2nz dacn bs2n p2 p2b vdd 0 switch_tg wn=16 wp=32
xsf2ns vin bf2n p1 p1b vdd 0 switch_tg wn=16 wp=32
xsf2na outan bf2n p2 p2b vdd 0 switch_tg wn=16 wp=32
xst2n gan vcm p1 p1b vdd 0 switch_tg
xccn0 outmn gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccn1 outmn gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* auxiliary amplifier, behind zero-volt probes that give its input capacitance
vcpp gapi gap dc 0 ac 0
vcpn gani gan dc 0 ac 0 180
xaux gani gapi outap outan vcm iba p1 p1b p2 p2b vdd 0 ota_aux
xauxw gani gapi outap outan 0 ota_aux_wires
xsha outap outan p1 p1b vdd 0 switch_tg

* adder, both sides closed
xca1 resap resmn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xca2 resan resmp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsam1 outmn resmn p2 p2b vdd 0 switch_tg wn=16 wp=32
xsaa1 outap resap p2 p2b vdd 0 switch_tg wn=16 wp=32
xsam2 outmp resmp p2 p2b vdd 0 switch_tg wn=16 wp=32
xsaa2 outan resan p2 p2b vdd 0 switch_tg wn=16 wp=32

* calibration comparator input, 100 fF per output
xkmp outmp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xkmn outmn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xkap outap 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xkan outan 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* DC paths, noiseless
* The virtual grounds see only capacitors and gates, so 1e9 H chokes give them vcm at DC.
lgmp gmp vcm 1e9
lgmn gmn vcm 1e9
lgap gap vcm 1e9
lgan gan vcm 1e9

* The CMFB sense nodes hold their level by charge. Behavioural sources give the operating point
* that charge through 1e9 H chokes, which play no part in the noise band.
bcmm ncmm 0 v = v(xmain.cmbias) + 0.5*(v(outmp)+v(outmn)) - v(vcm)
lcmm ncmm xmain.cmg 1e9
bcma ncma 0 v = v(xaux.cmref) + 0.5*(v(outap)+v(outan)) - v(vcm)
lcma ncma xaux.cmctl 1e9

* residue probe, the sum of the two differential outputs
eresm resm 0 outmp outmn 1
eres res resm outap outan 1

* temperature in kelvin for the kT/C terms
btk tk 0 v = temper + 273.15

.csparam vddv = {vdd}

.control
* never use KLU here, it breaks .noise
op
let tk = v(tk)
set tkval = "$&tk"

* signal path check, DAC step to residue (expect 1)
ac lin 1 1k 1k
let dac_gain = mag(v(res))
echo "dac_gain = $&dac_gain"

* ngspice has no periodic noise analysis, so the OTA share is the amplify-phase .noise,
* integrated at the outputs and divided by the stage gain of 2. This is an estimate.
noise v(res) vdac dec 20 1k 10g 1
setplot noise2
let ota = onoise_total/2
set otaval = "$&ota"

* every poly resistor must show thermal noise, since a silent model would hide it
set polyres = ( xr1.rbody xr1.rhead xr2.rbody xr2.rhead xrzp.rbody xrzp.rhead xrzn.rbody xrzn.rhead )
let silent = 0
foreach res $polyres
  let rn = 0
  let rn = onoise_total_r.xmain.{$res}_thermal
  let silent = silent + (rn <= 0)
end
echo "poly_res_silent = $&silent"
set silentval = "$&silent"

* aux input capacitance in the sample phase, where the top plates are sampled
alter vp1 dc = $&vddv
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddv
alter @vdac[acmag] = 0
alter @vcpp[acmag] = 0.5
alter @vcpn[acmag] = 0.5
ac lin 1 1meg 1meg
let cp = -imag(i(vcpp)/v(gapi))/(2*pi*1e6)

* sampled kT/C referred to the input: aux top plates at the fall of p1e, adder at the fall of p2e
* The auxiliary loop cancels the main network's sampled charge to first order, so we leave it out.
let cs2 = @c.xcs2p0.c1[capacitance] + @c.xcs2p1.c1[capacitance]
let cf2 = @c.xcf2p0.c1[capacitance] + @c.xcf2p1.c1[capacitance]
let cc = @c.xccp0.c1[capacitance] + @c.xccp1.c1[capacitance]
let ca = @c.xca1.c1[capacitance]
let kt = boltz*$tkval
let ktc_aux = sqrt(kt*(cs2 + cf2 + cc + cp)/(2*cf2^2))
let ktc_adder = sqrt(2*kt/ca)/2
let input = sqrt($otaval^2 + ktc_aux^2 + ktc_adder^2)

let cp_ff = cp*1e15
let ota_uv = $otaval*1e6
let ktc_aux_uv = ktc_aux*1e6
let ktc_adder_uv = ktc_adder*1e6
let input_uv = input*1e6
echo "cp_ff = $&cp_ff"
echo "ota_uv = $&ota_uv"
echo "ktc_aux_uv = $&ktc_aux_uv"
echo "ktc_adder_uv = $&ktc_adder_uv"
if input_uv > 0 & $silentval < 0.5
  echo "input_uv = $&input_uv"
end
.endc
.end
