common modes of both amplifiers and the main amplifier's memory, clocked in the stage network from power-up
* Crossed corners only (make crossed). The sign-off takes these rows from the stage bench, which runs
* from power-up with the clock generator and the calibration logic.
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

* supply ramp, bias and references
vdd vdd 0 pwl(0 0 200n {vdd})
iibm vdd ibm 10u
iiba vdd iba 10u
iibc vdd ibc 10u
vrps refp_s 0 1.3
rrp refp_s refp 20
crp refp 0 200p
vrns refn_s 0 0.5
rrn refn_s refn 20
crn refn 0 200p
vcms vcm_s 0 0.9
rcm vcm_s vcm 20
ccm vcm 0 200p

* Phases as the clock generator makes them at tt (benches/clock_phases.sp), scaled with the supply ramp,
* at half supply: p1 from 2.6 ns to 51.35 ns, p2 from 52.62 ns to 101.35 ns, and p1e and p2e falling
* 1.16 ns before them and rising 0.11 ns after them.
vu1 u1 0 pulse(0 1 2.5n 0.2n 0.2n 48.55n 100n)
vu1e u1e 0 pulse(0 1 2.61n 0.2n 0.2n 47.27n 100n)
vu2 u2 0 pulse(0 1 52.52n 0.2n 0.2n 48.53n 100n)
vu2e u2e 0 pulse(0 1 52.63n 0.2n 0.2n 47.26n 100n)
vup u_plus 0 pulse(0 1 52.52n 0.2n 0.2n 48.53n 200n)
vum u_minus 0 pulse(0 1 152.52n 0.2n 0.2n 48.53n 200n)
bp1 p1 0 v = v(vdd)*v(u1)
bp1b p1b 0 v = v(vdd)*(1 - v(u1))
bp1e p1e 0 v = v(vdd)*v(u1e)
bp1eb p1eb 0 v = v(vdd)*(1 - v(u1e))
bp2 p2 0 v = v(vdd)*v(u2)
bp2b p2b 0 v = v(vdd)*(1 - v(u2))
bp2e p2e 0 v = v(vdd)*v(u2e)
bp2eb p2eb 0 v = v(vdd)*(1 - v(u2e))

* plus and minus full scale in turn, d = +1 and -1 in the following amplify phase
vsps vsp_s 0 pulse(1.3 0.5 100n 0.2n 0.2n 99.8n 200n)
rsp vsp_s vsp 50
vsns vsn_s 0 pulse(0.5 1.3 100n 0.2n 0.2n 99.8n 200n)
rsn vsn_s vsn 50
bdp dacp 0 v = v(vdd)*v(u_plus)
bdpb dacpb 0 v = v(vdd)*(1 - v(u_plus))
bdn dacn 0 v = v(vdd)*v(u_minus)
bdnb dacnb 0 v = v(vdd)*(1 - v(u_minus))
vdz dacz 0 0
bdzb daczb 0 v = v(vdd)

* conversion, trim code 16
vcal cal 0 0
bcalb calb 0 v = v(vdd)
bt4 t4 0 v = v(vdd)
vt4b t4b 0 0
vt3 t3 0 0
bt3b t3b 0 v = v(vdd)
vt2 t2 0 0
bt2b t2b 0 v = v(vdd)
vt1 t1 0 0
bt1b t1b 0 v = v(vdd)
vt0 t0 0 0
bt0b t0b 0 v = v(vdd)

xpath vsp vsn refp refn vcm ibm iba p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dacp dacpb dacz daczb dacn dacnb cal calb t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ outmp outmn outap outan outmp outmn outap outan resmp resmn resap resan vdd 0 signal_path

* comparator inputs as the load they are while converting
vplus plus 0 0
vaz az_en 0 0
vstb strobe_en 0 0
xcal outmp outmn outap outan refp refn vcm ibc p1 p1b p2 p2b p2e p2eb plus az_en strobe_en cmp vdd 0 calcomp

.options method=gear reltol=1e-3
.save v(outmp) v(outmn) v(outap) v(outan)

.control
tran 1n 2402n

* common modes 0.5 ns before each fall of p2e, from the end of the ramp on
* A count of 25 means that the last reading is still outside 10 mV.
let cm_main = 0.5*(v(outmp) + v(outmn))
let cm_aux = 0.5*(v(outap) + v(outan))
let vod_main = v(outmp) - v(outmn)
set settle = 2
set k = 2
while $k <= 23
  let tk = $k*100e-9 + 99.7e-9
  meas tran cmm find cm_main at = $&tk
  meas tran cma find cm_aux at = $&tk
  let worst = max(abs(cmm - 0.9), abs(cma - 0.9))
  if $&worst > 0.01
    let next = $k + 1
    set settle = "$&next"
  end
  let next = $k + 1
  set k = "$&next"
end
let cm_settle_clocks = $settle - 2

* main output left at the end of the sample phase, against the residue before it
meas tran cm_main_last find cm_main at = 2399.7n
meas tran cm_aux_last find cm_aux at = 2399.7n
meas tran residue_last find vod_main at = 2299.7n
meas tran residue_left find vod_main at = 2350n
let cm_main_mv = 1000*(cm_main_last - 0.9)
let cm_aux_mv = 1000*(cm_aux_last - 0.9)
let cm_main_abs_mv = abs(cm_main_mv)
let cm_aux_abs_mv = abs(cm_aux_mv)
let memory_pct = 100*abs(residue_left/residue_last)
echo "cm_main_mv = $&cm_main_mv"
echo "cm_aux_mv = $&cm_aux_mv"
echo "cm_main_abs_mv = $&cm_main_abs_mv"
echo "cm_aux_abs_mv = $&cm_aux_abs_mv"
echo "cm_settle_clocks = $&cm_settle_clocks"
echo "main_residue_v = $&residue_last"
echo "memory_pct = $&memory_pct"
* CPU time of the analyses, for the README
rusage time
.endc
.end
