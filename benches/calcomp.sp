calibration comparator driven by the signal path through calibration comparisons from power-up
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
.param step_first=8m

* supply ramp, bias, and references behind the largest source impedance that the datasheet allows
vdd vdd 0 pwl(0 0 200n {vdd})
iibm vdd ibm 10u
iiba vdd iba 10u
iibc vdd ibc 10u
vrps refp_s 0 1.3
rrp refp_s refp 35
crp refp 0 200p
vrns refn_s 0 0.5
rrn refn_s refn 35
crn refn 0 200p
vcms vcm_s 0 0.9
rcm vcm_s vcm 35
ccm vcm 0 200p

* Phases as the clock generator makes them at tt (benches/clock_phases.sp), scaled with the supply ramp,
* at half supply: p1 from 2.6 ns to 51.35 ns, p2 from 52.62 ns to 101.35 ns, and p1e and p2e falling
* 1.16 ns before them and rising 0.11 ns after them.
vu1 u1 0 pulse(0 1 2.5n 0.2n 0.2n 48.55n 100n)
vu1e u1e 0 pulse(0 1 2.61n 0.2n 0.2n 47.27n 100n)
vu2 u2 0 pulse(0 1 52.52n 0.2n 0.2n 48.53n 100n)
vu2e u2e 0 pulse(0 1 52.63n 0.2n 0.2n 47.26n 100n)
bp1 p1 0 v = v(vdd)*v(u1)
bp1b p1b 0 v = v(vdd)*(1 - v(u1))
bp1e p1e 0 v = v(vdd)*v(u1e)
bp1eb p1eb 0 v = v(vdd)*(1 - v(u1e))
bp2 p2 0 v = v(vdd)*v(u2)
bp2b p2b 0 v = v(vdd)*(1 - v(u2))
bp2e p2e 0 v = v(vdd)*v(u2e)
bp2eb p2eb 0 v = v(vdd)*(1 - v(u2e))

* Calibration controls as the p1 latches pass them, 1 ns after each clock: A stores minus full
* scale with auto-zero and B compares plus full scale. The latch fires at the start of the next A,
* whose strobe_en is high with az_en.
vuplus u_plus 0 pulse(0 1 103.3n 0.2n 0.2n 99.8n 200n)
vuaz u_az 0 pulse(0 1 3.3n 0.2n 0.2n 99.8n 200n)
vustb u_strobe 0 pulse(0 1 203.3n 0.2n 0.2n 99.8n 200n)
bplus plus 0 v = v(vdd)*v(u_plus)
baz az_en 0 v = v(vdd)*v(u_az)
bstb strobe_en 0 v = v(vdd)*v(u_strobe)
vcal cal 0 pwl(0 0 200n {vdd})
vcalb calb 0 0

* sampling bus from the references, crossed for minus full scale, through the input switches
* The search shifts plus full scale by x/2, which moves the compared residue by about x.
bspf spf 0 v = v(vdd)*v(u_plus)
bspfb spfb 0 v = v(vdd)*(1 - v(u_plus))
bsmf smf 0 v = v(vdd)*(1 - v(u_plus))
bsmfb smfb 0 v = v(vdd)*v(u_plus)
bxp refp_x refp v = 0.25*v(x)
bxn refn_x refn v = -0.25*v(x)
xmpp refp_x vsp spf spfb vdd 0 switch_tg wn=24 wp=48
xmpn refn_x vsn spf spfb vdd 0 switch_tg wn=24 wp=48
xmmp refn vsp smf smfb vdd 0 switch_tg wn=24 wp=48
xmmn refp vsn smf smfb vdd 0 switch_tg wn=24 wp=48

* DAC forced as in calibration, d = +1 with plus and -1 without
bdp dacp 0 v = v(vdd)*v(u2)*v(u_plus)
bdpb dacpb 0 v = v(vdd)*(1 - v(u2)*v(u_plus))
bdn dacn 0 v = v(vdd)*v(u2)*(1 - v(u_plus))
bdnb dacnb 0 v = v(vdd)*(1 - v(u2)*(1 - v(u_plus)))
vdz dacz 0 0
bdzb daczb 0 v = v(vdd)

* trim code 16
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
xdut outmp outmn outap outan refp refn vcm ibc p1 p1b p2 p2b p2e p2eb plus az_en strobe_en cmp vdd 0 calcomp

* Successive approximation of the shift x, from the fourth comparison on
* The first three comparisons run while the common-mode loops settle, and their decisions are not used.
* After each later strobe a 10 ns current pulse moves x by the step, down where the comparator found
* the span too large and up otherwise, and the step halves every comparison. The first step is large
* enough to follow a stage whose trim array is far from calibrated at code 16.
vuwin u_win 0 pulse(0 1 836n 0.2n 0.2n 9.8n 200n)
bpump 0 x i = v(u_win)*{step_first}*pow(0.5, floor((time - 800n)/200n))*1e-4*(v(cmp) > 0.5*v(vdd) ? -1 : 1)
cx x 0 1p
rx x 0 1e12

.options method=gear reltol=1e-3
.save v(p1) v(p2e) v(plus) v(az_en) v(strobe_en) v(outmp) v(outmn) v(outap) v(outan) v(refp) v(refn) v(cmp) v(x) i(vdd)

.control
* nine comparisons after the first three, to the last strobe
tran 1n 2460n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calcomp.txt v(p1) v(p2e) v(plus) v(az_en) v(strobe_en) v(outmp) v(outmn) v(outap) v(outan) v(refp) v(refn) v(cmp) v(x)
* CPU time of the analysis, for the README
rusage time
.endc
.end
