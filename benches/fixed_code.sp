residue stage at fixed trim codes: conversions at plus and minus full scale, no calibration
.include @header@
.include @netlist@
.include @root@/ip/residue_stage.sp
.include @root@/ip/signal_path.sp
.include @root@/ip/subadc.sp
.include @root@/ip/calcomp.sp
.param vcm_level=0.9 vref_half=0.4

* supplies ramp up together
vdd vdd 0 pwl(0 0 200n {vdd})
vlogic vdd_logic 0 pwl(0 0 200n {vdd_logic})

* references behind a source impedance with decoupling
vrp refp_s 0 {vcm_level+vref_half}
rrp refp_s refp 20
crp refp 0 200p
vrn refn_s 0 {vcm_level-vref_half}
rrn refn_s refn 20
crn refn 0 200p
vcmr vcm_s 0 {vcm_level}
rcm vcm_s vcm 20
ccm vcm 0 200p
iref vdd iref 10u

* 10 MHz clock on the logic supply, rising at 10 ns + k 100 ns
vclk clk_s 0 pulse(0 {vdd_logic} 10n 0.2n 0.2n 49.8n 100n)
rclk clk_s clk 50

* conversion mode
vcal cal 0 0
vplus plus 0 0
vaz az_en 0 0
vstrobe strobe_en 0 0

* trim code on the logic supply, changed 1 ns after the clock rises that starts each code's first sample
@trim@

* plus then minus full scale at each code from 100 ohm, changed 30 ns before each clock edge
@input@
rinp inp_s inp 50
rinn inn_s inn 50

xdut vdd 0 vdd_logic inp inn refp refn vcm iref clk cal plus az_en strobe_en
+ trim0 trim1 trim2 trim3 trim4 cmp dhi dlo resmp resmn resap resan residue_stage

.options @options@
.save v(clk) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan)
+ v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn) v(dhi) v(dlo) v(inp_s) v(inn_s)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)

.control
tran 1n @stop@
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata fixed_code.txt v(clk) v(xdut.p2e) v(xdut.p2) v(resmp) v(resmn) v(resap) v(resan) v(xdut.outmp) v(xdut.outmn) v(xdut.outap) v(xdut.outan) v(refp) v(refn) v(dhi) v(dlo) v(inp_s) v(inn_s) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
rusage time
.endc
.end
