settling: full-scale steps from the opposite residue, 45 ns amplify phase against a long one
.include $ROOT/ip/residue_stage.sp
.include $ROOT/ip/signal_path.sp
.include $ROOT/ip/subadc.sp
.include $ROOT/ip/calcomp.sp
.param thigh=50n tlow=40n period={thigh+tlow} pairs=10 tlong=400n
.param tswitch={10n+(2*pairs+1)*period} long_period={thigh+tlong}
.csparam logic_high={vdd_logic} pairs={pairs} high_width={thigh-0.2n} long_period={long_period} start_low={tlow}
.include $ROOT/benches/stage_fixture.inc
vdd vdd 0 pwl(0 0 200n {vdd})
vlogic vdd_logic 0 pwl(0 0 200n {vdd_logic})

* The clock starts at 90 ns periods. Once the phase delays have been measured in the run, its low time is
* altered so that p2 rises 45 ns before p2e falls, and after 2*pairs+1 periods it goes on with a 400 ns low
* time for the reference residues. The common modes have settled by the switch, so a few long periods are
* enough. Each pair of sources is in series and only one moves at a time.
vclk clk_s clk_long pulse(0 {vdd_logic} 10n 0.2n 0.2n {thigh-0.2n} {period} {2*pairs+1})
vclk_long clk_long 0 pulse(0 {vdd_logic} {tswitch} 0.2n 0.2n {thigh-0.2n} {long_period})
rclk clk_s clk 50

* plus and minus full scale in turn, changed 30 ns before each clock edge
vinp inp_s inp_long pulse(0 0.8 {10n+period-30n} 0.2n 0.2n {period-0.2n} {2*period} {pairs})
vinp_long inp_long 0 pulse(0.5 1.3 {tswitch-30n} 0.2n 0.2n {long_period-0.2n} {2*long_period})
vinn inn_s inn_long pulse(0 -0.8 {10n+period-30n} 0.2n 0.2n {period-0.2n} {2*period} {pairs})
vinn_long inn_long 0 pulse(1.3 0.5 {tswitch-30n} 0.2n 0.2n {long_period-0.2n} {2*long_period})

.options method=gear reltol=1e-3 klu
.save v(clk) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan)
+ v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn) v(dhi) v(dlo) v(inp_s) v(inn_s)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* phase delays at this corner, from the first clocks after the supply ramp
stop when time = 390n
tran 1n 5u
let half = 0.5*vecmax(v(clk))
* vectors stay with their plot, so the threshold is carried in a shell variable
set threshold = "$&half"
meas tran clock_fall when v(clk)=$threshold fall=1 td=320n
meas tran p2_rise when v(xdut.p2)=$threshold rise=1 td=320n
meas tran clock_rise when v(clk)=$threshold rise=1 td=360n
meas tran p2e_fall when v(xdut.p2e)=$threshold fall=1 td=360n
let low = 45n + (p2_rise - clock_fall) - (p2e_fall - clock_rise)
echo "clock_low_ns = $&low"

* A source asks for its next edge as a breakpoint only when it reaches the one it asked for before, so
* the new edges must not come earlier than the old ones. That holds while the low time only grows.
if low lt start_low
  echo "settling: clock low time $&low below the starting $&start_low"
  quit 1
end

* From the clock edge at 370 ns on, periods of 50 ns + low. Four clocks and two input pairs have gone by,
* and each source restarts at an edge of its own, so the waveforms run on unbroken.
let short_period = 50n + low
let input_period = 2*short_period
let input_width = short_period - 0.2n
let normal_left = 2*pairs - 3
let pairs_left = pairs - 2
let input_start = 340n + short_period
let switch = 370n + normal_left*short_period
let input_switch = switch - 30n
let long_width = long_period - 0.2n
let long_input_period = 2*long_period
alter @vclk[pulse] = [ 0 $&logic_high 370n 0.2n 0.2n $&high_width $&short_period $&normal_left ]
alter @vclk_long[pulse] = [ 0 $&logic_high $&switch 0.2n 0.2n $&high_width $&long_period ]
alter @vinp[pulse] = [ 0 0.8 $&input_start 0.2n 0.2n $&input_width $&input_period $&pairs_left ]
alter @vinn[pulse] = [ 0 -0.8 $&input_start 0.2n 0.2n $&input_width $&input_period $&pairs_left ]
alter @vinp_long[pulse] = [ 0.5 1.3 $&input_switch 0.2n 0.2n $&long_width $&long_input_period ]
alter @vinn_long[pulse] = [ 1.3 0.5 $&input_switch 0.2n 0.2n $&long_width $&long_input_period ]

* 21 normal periods and 4 long ones, to just after the last residue is frozen. The first two long residues
* still carry a few microvolts of common-mode step, so the post takes the last two as the reference.
let stop_time = switch + 4*long_period + 15n
stop when time = $&stop_time
resume
meas tran amplify_start when v(xdut.p2)=$threshold rise=1 td=1u
meas tran amplify_end when v(xdut.p2e)=$threshold fall=1 td=1u
let amplify = (amplify_end - amplify_start)*1e9
echo "amplify_ns = $&amplify"
wrdata settle.txt v(clk) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan) v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn) v(dhi) v(dlo) v(inp_s) v(inn_s)
* CPU time of the analyses, for the README
rusage time
.endc
.end
