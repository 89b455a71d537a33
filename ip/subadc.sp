.subckt subadc inp inn refp refn p1e p1eb p2 p2b cal plus dhi dlo dacp dacpb dacz daczb dacn dacnb vdd vss
* reference ladder, 0.1 V a unit
xr8 refp t7 vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 8 units near 63k, about 12 uA
xr7 t7 t6 vss sky130_fd_pr__res_high_po w=0.35 l=7
xr6 t6 t5 vss sky130_fd_pr__res_high_po w=0.35 l=7
xr5 t5 t4 vss sky130_fd_pr__res_high_po w=0.35 l=7
xr4 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=7
xr3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=7
xr2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=7
xr1 t1 refn vss sky130_fd_pr__res_high_po w=0.35 l=7

* The taps see the kickback of four input gates at every strobe, and the ladder is too weak to
* absorb it, so they are held by local capacitors.
xct5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF against kickback
xct3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF against kickback

* comparators at +vref/4 and -vref/4, evaluating while p1e is low
xhi inp inn t5 t3 p1eb dhi dhib vdd vss strongarm
xlo inp inn t3 t5 p1eb dlo dlob vdd vss strongarm

* calibration override
xcalb cal calb vdd vss gate_inv
xforce cal plus force vdd vss gate_nand2
xselh calb dhi selh vdd vss gate_nand2
xsell calb dlo sell vdd vss gate_nand2
xhi_code force selh hicode vdd vss gate_nand2
xlo_code force sell locode vdd vss gate_nand2

* decode, dhi without dlo reads as zero
xposb hicode locode posb vdd vss gate_nand2
xpos posb pos vdd vss gate_inv
xneg hicode locode neg vdd vss gate_nor2
xzer pos neg zer vdd vss gate_nor2

* gating by p2 and drivers for six switches a line
xgp p2 pos gp vdd vss gate_nand2 wn=2 wp=2 $ drives two inverters
xdp gp dacp vdd vss gate_inv wn=6 wp=12 $ 0.3 pF of nmos gates
xbp gp bp vdd vss gate_inv wn=1.5 wp=3
xdpb bp dacpb vdd vss gate_inv wn=8 wp=16 $ 0.55 pF of pmos gates

xgz p2 zer gz vdd vss gate_nand2 wn=2 wp=2
xdz gz dacz vdd vss gate_inv wn=6 wp=12
xbz gz bz vdd vss gate_inv wn=1.5 wp=3
xdzb bz daczb vdd vss gate_inv wn=8 wp=16

xgn p2 neg gn vdd vss gate_nand2 wn=2 wp=2
xdn gn dacn vdd vss gate_inv wn=6 wp=12
xbn gn bn vdd vss gate_inv wn=1.5 wp=3
xdnb bn dacnb vdd vss gate_inv wn=8 wp=16
.ends subadc
