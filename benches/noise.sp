input-referred noise of the stage, amplify-phase .noise plus sampled kT/C (an estimate)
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
* Both references sit at vcm and carry the test signal, so d = +1 puts the outputs at mid-scale and the
* reference difference reaches the residue with a gain of -1.
vrp refp 0 dc 0.9 ac 0.5
vrn refn 0 dc 0.9 ac 0.5 180
vcms vcms 0 0.9
rcms vcms vcm 50
vsps vsp 0 0.9
vsns vsn 0 0.9

* phases held at DC, amplify phase first
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0

* conversion at d = +1, trim code 16
vdz dacz 0 0
vdzb daczb 0 {vdd}
vdp dacp 0 {vdd}
vdpb dacpb 0 0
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

xpath vsp vsn refp refn vcm ibm iba p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dacp dacpb dacz daczb dacn dacnb cal calb t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ outmp outmn outap outan outmp outmn outap outan resmp resmn resap resan vdd 0 signal_path

* calibration comparator on its taps, cycle A: CMa on the main outputs, CX on the auxiliary outputs
vplus plus 0 0
vaz az_en 0 0
vstb strobe_en 0 0
xcal outmp outmn outap outan refp refn vcm ibc p1 p1b p2 p2b p2e p2eb plus az_en strobe_en cmp vdd 0 calcomp

* Residue probe across the two CA, which hold what the next stage gets when the auxiliary side opens.
* Its integrated noise includes the adder switches' own kT/C, so that term is not added again.
eresa resa 0 resap resmn 1
eresb resb 0 resan resmp 1
eres res 0 resa resb 1
* temperature in kelvin for the kT/C term
btk tk 0 v = temper + 273.15
igap 0 xpath.gap dc 0 ac 0
igan 0 xpath.gan dc 0 ac 0 180

* test copies of the poly resistors, one of each width, in series to ground
xpoly35 tpoly tpolym 0 sky130_fd_pr__res_high_po w=0.35 l=25
xpoly69 tpolym 0 0 sky130_fd_pr__res_high_po w=0.69 l=1
cpoly tpoly 0 1p

* Operating point of the switched-capacitor nodes
* The CMFB sense nodes hold their level by charge; behavioural sources give the level that the refresh
* settles to through 1e9 H chokes, which play no part above a few hertz. The virtual grounds, the trim
* array node and the comparator's summing nodes get vcm the same way.
bcmm ncmm 0 v = v(xpath.cmbias_main) + 0.5*(v(outmp)+v(outmn)) - v(vcm)
lcmm ncmm xpath.xmain.cmg 1e9
bcma ncma 0 v = v(xpath.cmref_aux) + 0.5*(v(outap)+v(outan)) - v(vcm)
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
* never use KLU here, it breaks .noise
op
let tk = v(tk)
set tkval = "$&tk"

* signal path check, reference step to residue (expect 1)
ac lin 1 1k 1k
let dac_gain = mag(v(res))
echo "dac_gain = $&dac_gain"

* ngspice has no periodic noise analysis, so the amplify-phase share is the .noise across CA,
* integrated and divided by the stage gain of 2. This is an estimate.
noise v(res) vrp dec 20 1k 10g 1
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let amplify = onoise_total/2
set amplifyval = "$&amplify"

* capacitance on each auxiliary top plate at the fall of p1e, with the bottom plates still on the input
alter vp1 dc = $&vddv
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddv
alter vp2e dc = 0
alter vp2eb dc = $&vddv
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0
alter @igap[acmag] = 0.5
alter @igan[acmag] = 0.5
ac lin 1 1meg 1meg
let ctop = -0.5/(2*pi*1e6*imag(v(xpath.gap)))

* sampled kT/C of the auxiliary top plates at the fall of p1e, referred to the input
* The auxiliary loop cancels the main network's sampled charge to first order, so we leave it out.
* Cc's main-side plates sit on vcm through p1, so the main output's sample-phase noise is not held
* on Cc; Cc's own sampled charge is in ctop.
let cf2 = @c.xpath.xcf2p0.c1[capacitance] + @c.xpath.xcf2p1.c1[capacitance]
let kt = boltz*$tkval
let ktc_aux = sqrt(kt*ctop/(2*cf2^2))
let input = sqrt($amplifyval^2 + ktc_aux^2)

let ctop_ff = ctop*1e15
let amplify_uv = $amplifyval*1e6
let ktc_aux_uv = ktc_aux*1e6
let input_uv = input*1e6
set ctopval = "$&ctop_ff"
set ktcval = "$&ktc_aux_uv"
set inputval = "$&input_uv"
echo "ctop_ff = $ctopval"
echo "amplify_uv = $&amplify_uv"
echo "ktc_aux_uv = $ktcval"

* both poly resistor widths of the design must make thermal noise at this corner, since a silent
* model would hide their share; the extracted cells rename their resistors, so test copies stand in
noise v(tpoly) vrp lin 2 1k 2k 1
setplot noise4

set polyres = ( xpoly35.rbody xpoly35.rhead xpoly69.rbody xpoly69.rhead )
let silent = 0
foreach res $polyres
  let rn = 0
  let rn = onoise_total_r.{$res}_thermal
  let silent = silent + (rn <= 0)
end
echo "poly_res_silent = $&silent"
if $inputval > 0 & $&silent < 0.5
  echo "input_uv = $inputval"
end

* CPU time of the analyses, for the README
rusage time
.endc
.end
