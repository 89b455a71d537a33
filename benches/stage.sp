residue stage: power-up, calibration with cal_ctrl, span and staircase
.include $ROOT/ip/residue_stage.sp
.include $ROOT/ip/signal_path.sp
.include $ROOT/ip/subadc.sp
.include $ROOT/ip/calcomp.sp
.param vcm_level=0.9 vref_half=0.4 rsource=35

* supplies ramp up together
vdd vdd 0 pwl(0 0 200n {vdd})
vlogic vdd_logic 0 pwl(0 0 200n {vdd_logic})

* references behind the largest source impedance that the datasheet allows, with decoupling
vrp refp_s 0 {vcm_level+vref_half}
rrp refp_s refp {rsource}
crp refp 0 200p
vrn refn_s 0 {vcm_level-vref_half}
rrn refn_s refn {rsource}
crn refn 0 200p
vcmr vcm_s 0 {vcm_level}
rcm vcm_s vcm {rsource}
ccm vcm 0 200p
iref vdd iref 10u

* 10 MHz clock on the logic supply, rising at 10 ns + k 100 ns
vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.2n 0.2n 49.8n 100n)
rclk clk_s clk 50
vrst rst_n 0 pwl(0 0 330n 0 330.2n {vdd_logic})

* differential input from 100 ohm, one level a clock from clock 41 on, changed 30 ns before each clock edge
.include $ROOT/benches/stage_input.inc
rinp inp_s inp 50
rinn inn_s inn 50

* calibration logic in Icarus, one input and one output vector
* The port lists follow each vector from its most significant bit. The input bridge has no
* undefined band, because 0-x-1 on the clock would reach the logic as two rising edges.
abridge_in [cmp rst_n clk] [dcmp drst dclk] adc_in
.model adc_in adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=20p fall_delay=20p)
alogic [dcmp drst dclk] [ddone dt4 dt3 dt2 dt1 dt0 dstrobe daz dplus dcal] null cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]
abridge_out [ddone dt4 dt3 dt2 dt1 dt0 dstrobe daz dplus dcal] [done trim4 trim3 trim2 trim1 trim0 strobe_en az_en plus cal] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=0.2n t_fall=0.2n)

xdut vdd 0 vdd_logic inp inn refp refn vcm iref clk cal plus az_en strobe_en
+ trim0 trim1 trim2 trim3 trim4 cmp dhi dlo resmp resmn resap resan residue_stage

* ngspice tightens trtol to 1 for the co-simulation; xtrtol = 3 gives back part of the step size. A stage
* run at tt on the extracted cells took a third fewer time points, and its residues matched a
* reltol = 1e-4 run of the default within 9.2 uV. At xtrtol = 7 the calibration comparator misjudged the span.
.options method=gear reltol=1e-3 klu xtrtol=3
.save v(clk) v(xdut.p1) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan)
+ v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn)
+ v(dhi) v(dlo) v(done) v(rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(inp_s) v(inn_s) i(vdd)

.control
tran 1n 5.45u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stage.txt v(clk) v(xdut.p1) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan) v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn) v(dhi) v(dlo) v(done) v(rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(inp_s) v(inn_s) i(vdd)
* CPU time of the analyses, for the README
rusage time
.endc
.end
