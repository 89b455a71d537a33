sub-ADC thresholds at the input, each comparator found by a search of its own input level
.include $ROOT/ip/subadc.sp
.param xhi=0 xlo=0

vdd vdd 0 {vdd}

* references as in the stage bench
vrefp refp_src 0 1.3
rrefp refp_src refp 20
crefp refp 0 200p
vrefn refn_src 0 0.5
rrefn refn_src refn 20
crefn refn 0 200p

* phases, 200 ps edges
vp1e p1e 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 48.1n 100n)
vp1eb p1eb 0 pulse({vdd} 0 1.9n 0.2n 0.2n 48.1n 100n)
vp2 p2 0 pulse(0 {vdd} 52.2n 0.2n 0.2n 48.5n 100n)
vp2b p2b 0 pulse({vdd} 0 52.2n 0.2n 0.2n 48.5n 100n)
vcal cal 0 0
vplus plus 0 0

* One sub-ADC for each threshold. The first clock decides 100 mV on the other side of the threshold,
* so the second, which is read, starts from the opposite decision and a disturbed ladder.
vhp hp_src 0 pwl(0 0.95 105n 0.95 105.2n {0.9+(0.2+xhi)/2})
vhn hn_src 0 pwl(0 0.85 105n 0.85 105.2n {0.9-(0.2+xhi)/2})
rhp hp_src hp 50
rhn hn_src hn 50
xhs hp 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ the sampling network's 1.2 pF
xhsn hn 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xhigh hp hn refp refn p1e p1eb p2 p2b cal plus dhi dhi_lo hdp hdpb hdz hdzb hdn hdnb vdd 0 subadc

vlp lp_src 0 pwl(0 0.85 105n 0.85 105.2n {0.9+(-0.2+xlo)/2})
vln ln_src 0 pwl(0 0.95 105n 0.95 105.2n {0.9-(-0.2+xlo)/2})
rlp lp_src lp 50
rln ln_src ln 50
xls lp 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xlsn ln 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xlow lp ln refp refn p1e p1eb p2 p2b cal plus dlo_hi dlo ldp ldpb ldz ldzb ldn ldnb vdd 0 subadc

.csparam supply = {vdd}

.control
save dhi dlo
let half = supply/2
set half_text = $&half

* Eight halvings of +-50 mV leave a 0.4 mV bracket, far below the sub-ADC's vref/4 of redundancy.
let hi_lo = -0.05
let hi_hi = 0.05
let lo_lo = -0.05
let lo_hi = 0.05
let wrong_first = 0
let step = 0
while step < 8
  let hi_mid = (hi_lo + hi_hi)/2
  let lo_mid = (lo_lo + lo_hi)/2
  alterparam xhi = $&hi_mid
  alterparam xlo = $&lo_mid
  * reset restarts the analysis time, so the run reports it before each one
  rusage time
  reset
  tran 1n 200n
  meas tran first_hi find v(dhi) at=90n
  meas tran first_lo find v(dlo) at=90n
  meas tran second_hi find v(dhi) at=190n
  meas tran second_lo find v(dlo) at=190n
  * a read that misses the window keeps an old value, so each run must show the first decision low for
  * the high comparator and high for the low one
  let ok = (first_hi lt $half_text) * (first_lo gt $half_text)
  set ok_text = $&ok
  set hi_text = $&second_hi
  set lo_text = $&second_lo
  setplot const
  let wrong_first = wrong_first + 1 - $ok_text
  if $hi_text > $half_text
    let hi_hi = hi_mid
  else
    let hi_lo = hi_mid
  end
  if $lo_text > $half_text
    let lo_hi = lo_mid
  else
    let lo_lo = lo_mid
  end
  let step = step + 1
end

* a threshold outside the range leaves one end of its search where it began
let inside = (hi_lo gt -0.05) * (hi_hi lt 0.05) * (lo_lo gt -0.05) * (lo_hi lt 0.05) * (wrong_first lt 0.5)
let subadc_high_mv = (0.2 + (hi_lo + hi_hi)/2)*1e3
let subadc_low_mv = (-0.2 + (lo_lo + lo_hi)/2)*1e3
echo "threshold_search_ok = $&inside"
echo "subadc_high_mv = $&subadc_high_mv"
echo "subadc_low_mv = $&subadc_low_mv"
rusage time
.endc
.end
