ota_main output common mode after power-up in the flip-around stage network

* supplies and references
vsup vdd 0 pwl(0 0 200n {vdd})
iib vdd ib 10u
vcms vcms 0 0.9
rcms vcms vcm 20
ccms vcm 0 200p
vauxs vauxs 0 0.9
rauxs vauxs aux 100

* phases follow the supply ramp, clock rising at k 100 ns
vu1 u1 0 pulse(0 1 2.2n 0.2n 0.2n 49.1n 100n)
vu2 u2 0 pulse(0 1 52.2n 0.2n 0.2n 49.1n 100n)
bp1 p1 0 v = v(vdd)*v(u1)
bp1b p1b 0 v = v(vdd)*(1 - v(u1))
bp2 p2 0 v = v(vdd)*v(u2)
bp2b p2b 0 v = v(vdd)*(1 - v(u2))

* 0.9 +- 0.2 V per side, sign flipped every clock during the amplify phase
vinas vinas 0 pulse(1.1 0.7 75n 0.2n 0.2n 99.8n 200n)
rina vinas vina 50
vinbs vinbs 0 pulse(0.7 1.1 75n 0.2n 0.2n 99.8n 200n)
rinb vinbs vinb 50

* amplifier and wire estimate
xota sa sb op on vcm ib p1 p1b p2 p2b vdd 0 ota_main
xwire sa sb op on 0 ota_main_wires

* flip-around network, side a (feedback from on)
xcsa sa bsa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfa sa bfa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1a bsa vcm p2 p2b vdd 0 switch_tg
xs2a bsa vina p1 p1b vdd 0 switch_tg
xs3a bfa on p2 p2b vdd 0 switch_tg
xs4a bfa vina p1 p1b vdd 0 switch_tg
xs5a sa vcm p1 p1b vdd 0 switch_tg

* side b (feedback from op)
xcsb sb bsb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfb sb bfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1b bsb vcm p2 p2b vdd 0 switch_tg
xs2b bsb vinb p1 p1b vdd 0 switch_tg
xs3b bfb op p2 p2b vdd 0 switch_tg
xs4b bfb vinb p1 p1b vdd 0 switch_tg
xs5b sb vcm p1 p1b vdd 0 switch_tg

* amplify-phase loads per side: adder, coupling, comparator
xsap op cap p2 p2b vdd 0 switch_tg
xcap cap aux sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsan on can p2 p2b vdd 0 switch_tg
xcan can aux sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xscp op ccp p2 p2b vdd 0 switch_tg wn=4 wp=8
xccp ccp aux sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xscn on ccn p2 p2b vdd 0 switch_tg wn=4 wp=8
xccn ccn aux sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xskp op ckp p2 p2b vdd 0 switch_tg wn=2 wp=4
xckp ckp aux sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xskn on ckn p2 p2b vdd 0 switch_tg wn=2 wp=4
xckn ckn aux sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rcap cap aux 1e12
rcan can aux 1e12
rccp ccp aux 1e12
rccn ccn aux 1e12
rckp ckp aux 1e12
rckn ckn aux 1e12

* sample-phase output short
xsh op on p1 p1b vdd 0 switch_tg wn=12 wp=24

.options method=gear reltol=1e-4

.control
set noaskquit
save op on
tran 0.1n 2501n
let vocm = 0.5*(v(op) + v(on))
let vod = v(op) - v(on)

* common mode 1 ns before each p2 falls, from the end of the ramp on
let tk = 200.6e-9
let n = 0
let settle = 0
let cm_last = 0
while n < 24
  meas tran cm_sample find vocm at=$&tk
  if abs(cm_sample - 0.9) > 0.01
    let settle = n + 1
  end
  let cm_last = cm_sample
  let n = n + 1
  let tk = tk + 100e-9
end
if settle > 23
  let settle = 25
end
meas tran vod_final_v find vod at=2500.6n

let cm_error_mv = 1000*(cm_last - 0.9)
let cm_abs_error_mv = abs(cm_error_mv)
echo "cm_error_mv = $&cm_error_mv"
echo "cm_abs_error_mv = $&cm_abs_error_mv"
echo "cm_settle_clocks = $&settle"
.endc
.end
