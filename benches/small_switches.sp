small switches settling into the capacitance of their own nodes
.include $ROOT/ip/switch_tg.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vcm vcm 0 0.9

* auto-zero short across the summing nodes (xazd), each node on CMa, CMb and CX
* The three far plates of each node step apart by 200 mV, as the main outputs kick them.
vkickp kickp 0 pwl(0 0.9 1n 0.9 1.2n 1.0)
vkickn kickn 0 pwl(0 0.9 1n 0.9 1.2n 0.8)
xcap1 sp kickp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcap2 sp kickp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcap3 sp kickp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcan1 sn kickn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcan2 sn kickn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcan3 sn kickn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rsp sp vcm 1e9
rsn sn vcm 1e9
xshort sp sn en enb vdd 0 switch_tg wn=2 wp=4

* comparator select (xsma1) onto an input capacitor, whose top plate sees the other two
vselect select_in 0 pwl(0 0.5 1n 0.5 1.2n 1.3)
xselect select_in bottom en enb vdd 0 switch_tg wn=1 wp=2
xcin top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctop1 top 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctop2 top 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rtop top vcm 1e9

* trim select (xsap4) onto the largest unit, sixteen 2 um squares on the shunted array node
vtrim trim_in 0 pwl(0 0.5 1n 0.5 1.2n 1.3)
xtrim trim_in unit en enb vdd 0 switch_tg wn=1 wp=2
xunit0 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit1 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit5 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit6 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit7 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit8 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit9 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit10 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit11 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit12 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit13 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit14 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit15 unit array sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunt array 0 sky130_fd_pr__cap_mim_m3_1 w=14.46 l=14.46
rarray array vcm 1e9

* adder switch on the auxiliary side (xsaa1) onto CA, whose other plate sits on a main output
vadder adder_in 0 pwl(0 0.8 1n 0.8 1.2n 1.0)
xadder adder_in plate en enb vdd 0 switch_tg wn=4 wp=8
xca plate main sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
vmain main 0 0.9

.options reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
tran 2p 150n
* time constant from the error's fall between 5 % and 0.5 % of the step, then 9.2 of them to 1e-4
let short_error = abs(v(sp) - v(sn))/0.2
let select_error = abs(v(bottom) - 1.3)/0.8
let trim_error = abs(v(unit) - 1.3)/0.8
let adder_error = abs(v(plate) - 1.0)/0.2
meas tran short_early when short_error=0.05 fall=last
meas tran short_late when short_error=0.005 fall=last
let short_settle_ns = (short_late - short_early)/ln(10)*ln(1e4)*1e9
echo "short_settle_ns = $&short_settle_ns"
meas tran select_early when select_error=0.05 fall=last
meas tran select_late when select_error=0.005 fall=last
let select_settle_ns = (select_late - select_early)/ln(10)*ln(1e4)*1e9
echo "select_settle_ns = $&select_settle_ns"
meas tran trim_early when trim_error=0.05 fall=last
meas tran trim_late when trim_error=0.005 fall=last
let trim_settle_ns = (trim_late - trim_early)/ln(10)*ln(1e4)*1e9
echo "trim_settle_ns = $&trim_settle_ns"
meas tran adder_early when adder_error=0.05 fall=last
meas tran adder_late when adder_error=0.005 fall=last
let adder_settle_ns = (adder_late - adder_early)/ln(10)*ln(1e4)*1e9
echo "adder_settle_ns = $&adder_settle_ns"
* CPU time of the analysis, for the README
rusage time
.endc
.end
