clock phases: gaps, early-to-late delays, edges and amplify window with the stage's own loads
.include $ROOT/ip/residue_stage.sp
.include $ROOT/ip/signal_path.sp
.include $ROOT/ip/subadc.sp
.include $ROOT/ip/calcomp.sp
.include $ROOT/benches/stage_fixture.inc

* Supplies start at their final values, since only the phases are measured. The clock rises at
* 10 ns + k 100 ns; its edges at 10 ns and 60 ns and the p2e fall after 110 ns are measured.
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.2n 0.2n 49.8n 100n)
rclk clk_s clk 50
vinp inp_s 0 0.9
vinn inn_s 0 0.9

.options method=gear reltol=1e-3 klu
.save v(vdd) v(clk) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.p2eb)

.control
tran 1n 115n
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
set threshold = "$&half"
set measured = ( clk_rise clk_fall p2e_fall p2_fall p2b_rise p2eb_rise p1_rise p1b_fall p1e_rise p1eb_fall p1e_fall p1eb_rise p1_fall p1b_rise p2_rise p2b_fall p2e_rise p2eb_fall p2e_end p1_up p1_down p1b_up p1b_down p2_up p2_down p2b_up p2b_down p1e_up p1e_down p1eb_up p1eb_down p2e_up p2e_down p2eb_up p2eb_down )
* A failed measurement keeps its old value, so every one starts negative and is checked below.
foreach name $measured
  let $name = -1
end
set low = "$&low"
set high = "$&high"

* half-supply crossings
meas tran clk_rise when v(clk)=$threshold rise=1 td=5n
meas tran clk_fall when v(clk)=$threshold fall=1 td=55n
meas tran p2e_fall when v(xdut.p2e)=$threshold fall=1 td=5n
meas tran p2_fall when v(xdut.p2)=$threshold fall=1 td=5n
meas tran p2b_rise when v(xdut.p2b)=$threshold rise=1 td=5n
meas tran p2eb_rise when v(xdut.p2eb)=$threshold rise=1 td=5n
meas tran p1_rise when v(xdut.p1)=$threshold rise=1 td=5n
meas tran p1b_fall when v(xdut.p1b)=$threshold fall=1 td=5n
meas tran p1e_rise when v(xdut.p1e)=$threshold rise=1 td=5n
meas tran p1eb_fall when v(xdut.p1eb)=$threshold fall=1 td=5n
meas tran p1e_fall when v(xdut.p1e)=$threshold fall=1 td=55n
meas tran p1eb_rise when v(xdut.p1eb)=$threshold rise=1 td=55n
meas tran p1_fall when v(xdut.p1)=$threshold fall=1 td=55n
meas tran p1b_rise when v(xdut.p1b)=$threshold rise=1 td=55n
meas tran p2_rise when v(xdut.p2)=$threshold rise=1 td=55n
meas tran p2b_fall when v(xdut.p2b)=$threshold fall=1 td=55n
meas tran p2e_rise when v(xdut.p2e)=$threshold rise=1 td=55n
meas tran p2eb_fall when v(xdut.p2eb)=$threshold fall=1 td=55n
meas tran p2e_end when v(xdut.p2e)=$threshold fall=1 td=105n

* 10-90 % edges
meas tran p1_up trig v(xdut.p1) val=$low rise=1 td=5n targ v(xdut.p1) val=$high rise=1 td=5n
meas tran p1_down trig v(xdut.p1) val=$high fall=1 td=55n targ v(xdut.p1) val=$low fall=1 td=55n
meas tran p1b_up trig v(xdut.p1b) val=$low rise=1 td=55n targ v(xdut.p1b) val=$high rise=1 td=55n
meas tran p1b_down trig v(xdut.p1b) val=$high fall=1 td=5n targ v(xdut.p1b) val=$low fall=1 td=5n
meas tran p2_up trig v(xdut.p2) val=$low rise=1 td=55n targ v(xdut.p2) val=$high rise=1 td=55n
meas tran p2_down trig v(xdut.p2) val=$high fall=1 td=5n targ v(xdut.p2) val=$low fall=1 td=5n
meas tran p2b_up trig v(xdut.p2b) val=$low rise=1 td=5n targ v(xdut.p2b) val=$high rise=1 td=5n
meas tran p2b_down trig v(xdut.p2b) val=$high fall=1 td=55n targ v(xdut.p2b) val=$low fall=1 td=55n
meas tran p1e_up trig v(xdut.p1e) val=$low rise=1 td=5n targ v(xdut.p1e) val=$high rise=1 td=5n
meas tran p1e_down trig v(xdut.p1e) val=$high fall=1 td=55n targ v(xdut.p1e) val=$low fall=1 td=55n
meas tran p1eb_up trig v(xdut.p1eb) val=$low rise=1 td=55n targ v(xdut.p1eb) val=$high rise=1 td=55n
meas tran p1eb_down trig v(xdut.p1eb) val=$high fall=1 td=5n targ v(xdut.p1eb) val=$low fall=1 td=5n
meas tran p2e_up trig v(xdut.p2e) val=$low rise=1 td=55n targ v(xdut.p2e) val=$high rise=1 td=55n
meas tran p2e_down trig v(xdut.p2e) val=$high fall=1 td=5n targ v(xdut.p2e) val=$low fall=1 td=5n
meas tran p2eb_up trig v(xdut.p2eb) val=$low rise=1 td=5n targ v(xdut.p2eb) val=$high rise=1 td=5n
meas tran p2eb_down trig v(xdut.p2eb) val=$high fall=1 td=55n targ v(xdut.p2eb) val=$low fall=1 td=55n

foreach name $measured
  if $name < 0
    echo "measurement $name failed"
    quit 1
  end
end

let gap_p1_p2 = (p2_rise - p1_fall)*1e9
let gap_p2_p1 = (p1_rise - p2_fall)*1e9
let early_p1 = (p1_fall - p1e_fall)*1e9
let early_p2 = (p2_fall - p2e_fall)*1e9
let lag_p1e = (p1e_rise - p1_rise)*1e9
let lag_p2e = (p2e_rise - p2_rise)*1e9
let delay_fall = (p1e_fall - clk_fall)*1e9
let delay_rise = (p2e_fall - clk_rise)*1e9
let amplify = (p2e_end - p2_rise)*1e9

* complement crossings against their true phase, worse of the two edges
let skew_p1 = abs(p1b_fall - p1_rise)
let skew_p1_other = abs(p1b_rise - p1_fall)
let skew_p2 = abs(p2b_rise - p2_fall)
let skew_p2_other = abs(p2b_fall - p2_rise)
let skew_p1e = abs(p1eb_fall - p1e_rise)
let skew_p1e_other = abs(p1eb_rise - p1e_fall)
let skew_p2e = abs(p2eb_rise - p2e_fall)
let skew_p2e_other = abs(p2eb_fall - p2e_rise)

echo "gap_p1_p2_ns = $&gap_p1_p2"
echo "gap_p2_p1_ns = $&gap_p2_p1"
echo "early_p1_ns = $&early_p1"
echo "early_p2_ns = $&early_p2"
echo "lag_p1e_ns = $&lag_p1e"
echo "lag_p2e_ns = $&lag_p2e"
echo "clk_to_p1e_ns = $&delay_fall"
echo "clk_to_p2e_ns = $&delay_rise"
echo "amplify_ns = $&amplify"
let edge = p1_up
if p1_down > edge
  let edge = p1_down
end
let edge = 1e9*edge
echo "edge_p1_ns = $&edge"
let edge = p1b_up
if p1b_down > edge
  let edge = p1b_down
end
let edge = 1e9*edge
echo "edge_p1b_ns = $&edge"
let edge = p2_up
if p2_down > edge
  let edge = p2_down
end
let edge = 1e9*edge
echo "edge_p2_ns = $&edge"
let edge = p2b_up
if p2b_down > edge
  let edge = p2b_down
end
let edge = 1e9*edge
echo "edge_p2b_ns = $&edge"
let edge = p1e_up
if p1e_down > edge
  let edge = p1e_down
end
let edge = 1e9*edge
echo "edge_p1e_ns = $&edge"
let edge = p1eb_up
if p1eb_down > edge
  let edge = p1eb_down
end
let edge = 1e9*edge
echo "edge_p1eb_ns = $&edge"
let edge = p2e_up
if p2e_down > edge
  let edge = p2e_down
end
let edge = 1e9*edge
echo "edge_p2e_ns = $&edge"
let edge = p2eb_up
if p2eb_down > edge
  let edge = p2eb_down
end
let edge = 1e9*edge
echo "edge_p2eb_ns = $&edge"
let skew = skew_p1
if skew_p1_other > skew
  let skew = skew_p1_other
end
let skew = 1e9*skew
echo "skew_p1_ns = $&skew"
let skew = skew_p2
if skew_p2_other > skew
  let skew = skew_p2_other
end
let skew = 1e9*skew
echo "skew_p2_ns = $&skew"
let skew = skew_p1e
if skew_p1e_other > skew
  let skew = skew_p1e_other
end
let skew = 1e9*skew
echo "skew_p1e_ns = $&skew"
let skew = skew_p2e
if skew_p2e_other > skew
  let skew = skew_p2e_other
end
let skew = 1e9*skew
echo "skew_p2e_ns = $&skew"
* CPU time of the analyses, for the README
rusage time
.endc
.end
