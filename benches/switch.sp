switch_tg on-resistance from 0.45 to 1.35 V
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.9
vb b 0 0.89
xswitch a b en enb vdd 0 switch_tg

.control
let worst = 0
foreach level 0.45 0.6 0.75 0.9 1.05 1.2 1.35
  alter va dc = $level
  alter vb dc = $level - 0.01
  op
  let resistance = 0.01/abs(i(vb))
  echo "level $level resistance $&resistance"
  if resistance > worst
    let worst = resistance
  end
end
echo "ron_max_ohm = $&worst"
* CPU time of the analyses, for the README
rusage time
.endc
.end
