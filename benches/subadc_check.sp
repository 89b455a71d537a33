sub-ADC codes, DAC control overlap and decision delay
.include $ROOT/ip/subadc.sp

vdd vdd 0 {vdd}

* references through 50 ohm, decoupled
vrefp refp_src 0 1.3
rrefp refp_src refp 50
crefp refp 0 100p
vrefn refn_src 0 0.5
rrefn refn_src refn 50
crefn refn 0 100p

* phases, 200 ps edges
vp1e p1e 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 48.1n 100n)
vp1eb p1eb 0 pulse({vdd} 0 1.9n 0.2n 0.2n 48.1n 100n)
vp2 p2 0 pulse(0 {vdd} 52.2n 0.2n 0.2n 48.5n 100n)
vp2b p2b 0 pulse({vdd} 0 52.2n 0.2n 0.2n 48.5n 100n)

* cal forces +1 in clock 6 and -1 in clock 7
vcal cal 0 pwl(0 0 602.2n 0 602.4n {vdd})
vplus plus 0 pwl(0 0 602.2n 0 602.4n {vdd} 702.2n {vdd} 702.4n 0)

* input staircase -0.8 -0.3 -0.1 0.1 0.3 0.8, then -0.8 and 0.8 under cal
vinp inp_src 0 pwl(0 0.5 105n 0.5 105.2n 0.75 205n 0.75 205.2n 0.85 305n 0.85 305.2n 0.95
+ 405n 0.95 405.2n 1.05 505n 1.05 505.2n 1.3 605n 1.3 605.2n 0.5 705n 0.5 705.2n 1.3)
vinn inn_src 0 pwl(0 1.3 105n 1.3 105.2n 1.05 205n 1.05 205.2n 0.95 305n 0.95 305.2n 0.85
+ 405n 0.85 405.2n 0.75 505n 0.75 505.2n 0.5 605n 0.5 605.2n 1.3 705n 1.3 705.2n 0.5)
rinp inp_src inp 100
rinn inn_src inn 100

xdut inp inn refp refn p1e p1eb p2 p2b cal plus dhi dlo dacp dacpb dacz daczb dacn dacnb vdd 0 subadc

* six switches on every control line
vload load 0 0.9
xlp1 load load dacp dacpb vdd 0 switch_tg
xlp2 load load dacp dacpb vdd 0 switch_tg
xlp3 load load dacp dacpb vdd 0 switch_tg
xlp4 load load dacp dacpb vdd 0 switch_tg
xlp5 load load dacp dacpb vdd 0 switch_tg
xlp6 load load dacp dacpb vdd 0 switch_tg
xlz1 load load dacz daczb vdd 0 switch_tg
xlz2 load load dacz daczb vdd 0 switch_tg
xlz3 load load dacz daczb vdd 0 switch_tg
xlz4 load load dacz daczb vdd 0 switch_tg
xlz5 load load dacz daczb vdd 0 switch_tg
xlz6 load load dacz daczb vdd 0 switch_tg
xln1 load load dacn dacnb vdd 0 switch_tg
xln2 load load dacn dacnb vdd 0 switch_tg
xln3 load load dacn dacnb vdd 0 switch_tg
xln4 load load dacn dacnb vdd 0 switch_tg
xln5 load load dacn dacnb vdd 0 switch_tg
xln6 load load dacn dacnb vdd 0 switch_tg

.control
save vdd p1e dhi dlo dacp dacpb dacz daczb dacn dacnb i(vdd) i(vrefp) xdut.xhi.xa xdut.xhi.xb xdut.xlo.xa xdut.xlo.xb
tran 20p 800n
meas tran idle avg i(vdd) from=20n to=45n
meas tran ladder avg i(vrefp) from=20n to=45n
let idle_ua = -idle*1e6
let ladder_ua = -ladder*1e6
set idle_text = $&idle_ua
set ladder_text = $&ladder_ua
let splithi = abs(v(xdut.xhi.xa) - v(xdut.xhi.xb))
let splitlo = abs(v(xdut.xlo.xa) - v(xdut.xlo.xb))
linearize vdd dhi dlo dacp dacpb dacz daczb dacn dacnb splithi splitlo
let step = 20e-12
let supply = vdd[0]
let half = supply/2

* expected codes a clock: d + 1, dhi, dlo
compose dexp values 0 0 1 1 2 2 2 0
compose hexp values 0 0 0 0 1 1 0 1
compose lexp values 0 0 1 1 1 1 0 1

* codes in the middle of p2, all lines low in the middle of p1
let errors = 0
let k = 0
while k < 8
  let i2 = floor((k*100e-9 + 90e-9)/step)
  let i1 = floor((k*100e-9 + 30e-9)/step)
  let onp = dacp[i2] gt half
  let onz = dacz[i2] gt half
  let onn = dacn[i2] gt half
  let code = 1 + onp - onn
  let bad = (code ne dexp[k]) + ((onp + onz + onn) ne 1)
  let bad = bad + ((dacpb[i2] gt half) eq onp) + ((daczb[i2] gt half) eq onz) + ((dacnb[i2] gt half) eq onn)
  if k < 6
    let bad = bad + ((dhi[i2] gt half) ne hexp[k]) + ((dlo[i2] gt half) ne lexp[k])
  end
  let bad = bad + (dacp[i1] gt half) + (dacz[i1] gt half) + (dacn[i1] gt half)
  let shown = code - 1
  echo "clock $&k: d $&shown, bad $&bad"
  let errors = errors + bad
  let k = k + 1
end

* two lines above a third of the supply at once
let third = supply/3
let high = (dacp gt third) + (dacz gt third) + (dacn gt third)
let errors = errors + (vecmax(high) gt 1)

* delay from the fall of p1e (at 50.3 ns) to a half-supply split of the latch nodes
let worst = 0
let k = 0
while k < 8
  let i0 = floor((k*100e-9 + 50.3e-9)/step)
  let i9 = i0 + 150
  let dhi_split = mean(splithi[i0,i9] lt half)*151*step
  let dlo_split = mean(splitlo[i0,i9] lt half)*151*step
  if dhi_split > worst
    let worst = dhi_split
  end
  if dlo_split > worst
    let worst = dlo_split
  end
  let k = k + 1
end
let delay_ns = worst*1e9

echo "subadc_errors = $&errors"
echo "subadc_delay_ns = $&delay_ns"
echo "subadc_idle_ua = $idle_text"
echo "subadc_ladder_ua = $ladder_text"
* CPU time of the analyses, for the README
rusage time
.endc
.end
