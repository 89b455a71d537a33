* Stand-in comparator of known gains: 0.3 of the span on the summing nodes, 10 in the first stage and
* 60 in all, and a 10 kohm resistor into 1 pF on each latch input as its only noise.
.subckt calcomp mp mn ap an refp refn vcm ib p1 p1b p2 p2b p2e p2eb plus az_en strobe_en cmp vdd vss
esp sp vcm mp vcm 0.3
esn sn vcm mn vcm 0.3
xpre sp sn lp ln vcm preamp
rcmp cmp vss 1k
rib ib vss 10k
.ends calcomp
.subckt preamp sp sn lp ln vcm
eo1p o1p vcm sp vcm 10
eo1n o1n vcm sn vcm 10
xc1p o1p vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=10
edp dp vcm o1p vcm 20
edn dn vcm o1n vcm 20
rlp dp lp 10k
rln dn ln 10k
clp lp vcm 1p
cln ln vcm 1p
.ends preamp
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
c1 top bottom {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
