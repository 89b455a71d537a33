.subckt bias iref ib_main ib_aux ib_cal vdd vss
* reference diode
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ long L for mirror accuracy
xn1 pd iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1:1 copy into the pmos diode

* pmos distribution
xp0 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ about 0.25 V overdrive at 10 uA
xp1 ib_main pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 ib_aux pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 ib_cal pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* supply decoupling of the mirror gate
xcd pd vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ holds vgs against vdd ripple
.ends bias
