calibration comparator offset referred to the residue
.include $ROOT/ip/calcomp.sp
.param x=0

vdd vdd 0 {vdd}
iib vdd ib 10u

* references and common mode through 50 ohm, decoupled
vrefp refp_src 0 1.3
rrefp refp_src refp 50
crefp refp 0 100p
vrefn refn_src 0 0.5
rrefn refn_src refn 50
crefn refn 0 100p
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
cvcm vcm 0 100p

* phases, 200 ps edges
vp1 p1 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 49.1n 100n)
vp1b p1b 0 pulse({vdd} 0 1.9n 0.2n 0.2n 49.1n 100n)
vp2 p2 0 pulse(0 {vdd} 52.2n 0.2n 0.2n 48.5n 100n)
vp2b p2b 0 pulse({vdd} 0 52.2n 0.2n 0.2n 48.5n 100n)
vp2e p2e 0 pulse(0 {vdd} 52.2n 0.2n 0.2n 47.8n 100n)
vp2eb p2eb 0 pulse({vdd} 0 52.2n 0.2n 0.2n 47.8n 100n)

* clocks 0 and 1 store minus full scale, clock 2 compares plus full scale, clock 3 strobes
vaz az_en 0 pwl(0 {vdd} 202.3n {vdd} 202.5n 0)
vplus plus 0 pwl(0 0 202.3n 0 202.5n {vdd} 302.3n {vdd} 302.5n 0)
vstrobe strobe_en 0 pwl(0 0 302.3n 0 302.5n {vdd} 402.3n {vdd} 402.5n 0)

* main outputs shorted in p1, the residue in p2
vmp mp_src 0 pwl(0 0.9 52.5n 0.9 52.7n 0.5 102n 0.5 102.2n 0.9 152.5n 0.9 152.7n 0.5 202n 0.5 202.2n 0.9
+ 252.5n 0.9 252.7n {0.9+(0.8+x)/2} 302n {0.9+(0.8+x)/2} 302.2n 0.9)
vmn mn_src 0 pwl(0 0.9 52.5n 0.9 52.7n 1.3 102n 1.3 102.2n 0.9 152.5n 0.9 152.7n 1.3 202n 1.3 202.2n 0.9
+ 252.5n 0.9 252.7n {0.9-(0.8+x)/2} 302n {0.9-(0.8+x)/2} 302.2n 0.9)
rmp mp_src mp 300
rmn mn_src mn 300
vap ap_src 0 0.9
rap ap_src ap 300
van an_src 0 0.9
ran an_src an 300

xdut mp mn ap an refp refn vcm ib p1 p1b p2 p2b p2e p2eb plus az_en strobe_en cmp vdd 0 calcomp

.control
save cmp i(vdd)

* The search spans twice the limit, so an offset beyond it ends near 1 mV and still fails. Eight halvings
* leave an 8 uV bracket.
let lo = -1e-3
let hi = 1e-3
let lo_moved = 0
let hi_moved = 0

* Every run opens a new plot, so the search keeps its bounds in the constant plot.
let step = 0
while step < 8
  let mid = (lo + hi)/2
  alterparam x = $&mid
  * reset restarts the analysis time, so the run reports it before each one
  rusage time
  reset
  * 200 ps steps keep the result within one bracket of a 50 ps run, at a third of the CPU time
  tran 200p 400n
  meas tran decision find v(cmp) at=390n
  set decision_text = $&decision
  * supply current in the quiet half of a clock, the same in every run because x acts only later
  meas tran idd avg i(vdd) from=160n to=195n
  let idd_ua = -idd*1e6
  set idd_text = $&idd_ua
  setplot const
  if $decision_text > 0.9
    let hi = mid
    let hi_moved = 1
  else
    let lo = mid
    let lo_moved = 1
  end
  let step = step + 1
end
let offset_signed_mv = (lo + hi)/2*1e3
let offset_mv = abs(offset_signed_mv)
* both decisions seen, so the offset lies inside the range
let sign_ok = lo_moved * hi_moved

echo "sign_ok = $&sign_ok"
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "calcomp_idd_ua = $idd_text"
* CPU time of the analyses, for the README
rusage time
.endc
.end
