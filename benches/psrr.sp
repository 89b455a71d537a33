psrr: 20 mV of 1 MHz ripple on vdd and vdd_logic, tone of the sampled residue
.include $ROOT/ip/residue_stage.sp
.include $ROOT/ip/signal_path.sp
.include $ROOT/ip/subadc.sp
.include $ROOT/ip/calcomp.sp
.include $ROOT/benches/stage_fixture.inc

* ripple from ripple_onset on, once the common-mode loops have settled (10 clocks at ss_cold)
* The onset must stay on the 100 ns clock grid, so that run_stop falls just after the last fitted residue,
* one ripple period after the first residue that follows the onset.
.param ripple_onset=1.2u
.param run_stop={ripple_onset + 1.03u}
.csparam ripple_onset={ripple_onset}
.csparam run_stop={run_stop}
* One behavioural source each: a ramp source in series with a sine source slowed the run several times.
bsupply vdd 0 v = {vdd}*min(time/200n, 1) + (time > {ripple_onset} ? 20m*sin(6.283185307*1meg*(time - {ripple_onset})) : 0)
blogic vdd_logic 0 v = {vdd_logic}*min(time/200n, 1) + (time > {ripple_onset} ? 20m*sin(6.283185307*1meg*(time - {ripple_onset})) : 0)

vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.2n 0.2n 49.8n 100n)
rclk clk_s clk 50

* constant input of +0.3 V, so d = +1 and the residue is -0.2 V
vinp inp_s 0 1.05
vinn inn_s 0 0.75

.options method=gear reltol=1e-3 klu
.save v(clk) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan)
+ v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn) v(dhi) v(dlo) v(inp_s) v(inn_s)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n $&run_stop
wrdata psrr.txt v(clk) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan) v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn) v(dhi) v(dlo) v(inp_s) v(inn_s)
* onset for the post, which fits one ripple period from the second residue after it
echo "ripple_onset $&ripple_onset" > psrr_onset.txt
* CPU time of the analyses, for the README
rusage time
.endc
.end
