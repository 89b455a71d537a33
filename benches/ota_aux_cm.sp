auxiliary OTA output common mode from power-up, clocked in its stage network

* supply, references and bias
vdd vdd 0 pwl(0 0 200n {vdd})
vcms vcms 0 0.9
rvcm vcms vcm 20
ccm vcm 0 200p
vmid mid 0 0.9
iref vdd ib 10u

* phases: p1 high from 2.3 ns to 51.6 ns, p2 from 52.3 ns to 101.6 ns
* p1e and p2e fall 1.1 ns before p1 and p2, as the stage clock generator makes them.
vp1 p1 0 pulse(0 {vdd} 2.3n 0.2n 0.2n 49.1n 100n)
vp1b p1b 0 pulse({vdd} 0 2.3n 0.2n 0.2n 49.1n 100n)
vp1e p1e 0 pulse(0 {vdd} 2.3n 0.2n 0.2n 48n 100n)
vp1eb p1eb 0 pulse({vdd} 0 2.3n 0.2n 0.2n 48n 100n)
vp2 p2 0 pulse(0 {vdd} 52.3n 0.2n 0.2n 49.1n 100n)
vp2b p2b 0 pulse({vdd} 0 52.3n 0.2n 0.2n 49.1n 100n)
vp2e p2e 0 pulse(0 {vdd} 52.3n 0.2n 0.2n 48n 100n)
vp2eb p2eb 0 pulse({vdd} 0 52.3n 0.2n 0.2n 48n 100n)

* sampled input, 20 mV differential with its sign flipped every clock
vsp vsp 0 pulse(0.91 0.89 0 1n 1n 99n 200n)
vsn vsn 0 pulse(0.89 0.91 0 1n 1n 99n 200n)

xaux inn inp outp outn vcm ib p1 p1b p2 p2b vdd 0 ota_aux
xwire inn inp outp outn 0 ota_aux_wires

* network at inp (p side): Cs2 and Cf2 of 400 fF, Cc of 400 fF
xcspa bsp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcspb bsp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfpa bfp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfpb bfp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccpa mid inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccpb mid inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsisp vsp bsp p1 p1b vdd 0 switch_tg wn=16 wp=32
xsifp vsp bfp p1 p1b vdd 0 switch_tg wn=16 wp=32
xsdsp vcm bsp p2 p2b vdd 0 switch_tg wn=16 wp=32
xsffp outp bfp p2 p2b vdd 0 switch_tg wn=16 wp=32
xsrsp inp vcm p1e p1eb vdd 0 switch_tg

* network at inn (n side)
xcsna bsn inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsnb bsn inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfna bfn inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfnb bfn inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccna mid inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccnb mid inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsisn vsn bsn p1 p1b vdd 0 switch_tg wn=16 wp=32
xsifn vsn bfn p1 p1b vdd 0 switch_tg wn=16 wp=32
xsdsn vcm bsn p2 p2b vdd 0 switch_tg wn=16 wp=32
xsffn outn bfn p2 p2b vdd 0 switch_tg wn=16 wp=32
xsrsn inn vcm p1e p1eb vdd 0 switch_tg

* outputs shorted in p1
xshort outp outn p1 p1b vdd 0 switch_tg wn=12 wp=24

* loads in p2: CA of 500 fF, opened at the fall of p2e, and the comparator input of 100 fF on each side
xsap outp cap p2e p2eb vdd 0 switch_tg wn=16 wp=32
xcap cap mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsxp outp cxp p2 p2b vdd 0 switch_tg wn=1 wp=2
xcxp cxp mid sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsan outn can p2e p2eb vdd 0 switch_tg wn=16 wp=32
xcan can mid sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsxn outn cxn p2 p2b vdd 0 switch_tg wn=1 wp=2
xcxn cxn mid sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(xaux.cmctl) v(xaux.cmref) i(vdd)

.control
tran 0.05n 2502n

* output common mode midway between the falls of p2e and p2, at 100k + 1.15 ns, where the stage bench reads it
* Samples start at the end of the ramp (k = 2), so the settling count is k - 2,
* and 25 means the last sample is still outside 10 mV.
let cm = 0.5*(v(outp) + v(outn))
let vod = v(outp) - v(outn)
set settle = 2
set k = 2
while $k <= 25
  let tk = $k*100e-9 + 1.15e-9
  meas tran cmk find cm at = $&tk
  set cmval = "$&cmk"
  let dev = abs($cmval - 0.9)
  if $&dev > 0.01
    let next = $k + 1
    set settle = "$&next"
  end
  let next = $k + 1
  set k = "$&next"
end
meas tran cmlast find cm at = 2501.15n
meas tran vodlast find vod at = 2501.15n
meas tran iavg avg i(vdd) from = 2000n to = 2500n
let cm_error_mv = (cmlast - 0.9)*1000
let cm_abs_error_mv = abs(cm_error_mv)
let cm_settle_clocks = $settle - 2
if $settle > 25
  let cm_settle_clocks = 25
end
let vod_final_mv = vodlast*1000
let idd_aux_ua = -iavg*1e6
echo "cm_error_mv = $&cm_error_mv"
echo "cm_abs_error_mv = $&cm_abs_error_mv"
echo "cm_settle_clocks = $&cm_settle_clocks"
echo "vod_final_mv = $&vod_final_mv"
echo "idd_aux_ua = $&idd_aux_ua"
.endc
.end
