.subckt signal_path vsp vsn refp refn vcm ib_main ib_aux p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dacp dacpb dacz daczb dacn dacnb cal calb t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ drvmp drvmn drvap drvan outmp outmn outap outan resmp resmn resap resan vdd vss
* drv* are the amplifier output pins and out* the network they drive. The stage joins each pair;
* the loop bench opens them with its probes.

* main network, p side
xcs1p bs1p gmp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85    $ C1 = 200 fF
xcf1p bf1p gmp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss1p vsp bs1p p1 p1b vdd vss switch_tg
xsd1pp refp bs1p dacp dacpb vdd vss switch_tg
xsd1pn refn bs1p dacn dacnb vdd vss switch_tg
xsd1pz vcm bs1p dacz daczb vdd vss switch_tg
xsf1ps vsp bf1p p1 p1b vdd vss switch_tg
xsf1pa outmp bf1p p2 p2b vdd vss switch_tg
xst1p gmp vcm p1e p1eb vdd vss switch_tg

* main network, n side
xcs1n bs1n gmn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf1n bf1n gmn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss1n vsn bs1n p1 p1b vdd vss switch_tg
xsd1np refn bs1n dacp dacpb vdd vss switch_tg
xsd1nn refp bs1n dacn dacnb vdd vss switch_tg
xsd1nz vcm bs1n dacz daczb vdd vss switch_tg
xsf1ns vsn bf1n p1 p1b vdd vss switch_tg
xsf1na outmn bf1n p2 p2b vdd vss switch_tg
xst1n gmn vcm p1e p1eb vdd vss switch_tg

* main amplifier and its routing, outputs shorted in p1 to clear the previous residue
xmain gmn gmp drvmp drvmn vcm ib_main p1 p1b p2 p2b cmbias_main cmbias_main vdd vss ota_main
xmainr gmn gmp outmp outmn vss route_main
xshm outmp outmn p1 p1b vdd vss switch_tg

* auxiliary network, p side: C2 = 400 fF as two 200 fF units
xcs2p0 bs2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2p1 bs2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2p0 bf2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2p1 bf2p gap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss2p vsp bs2p p1 p1b vdd vss switch_tg wn=16 wp=32
xsd2pp refp bs2p dacp dacpb vdd vss switch_tg wn=16 wp=32
xsd2pn refn bs2p dacn dacnb vdd vss switch_tg wn=16 wp=32
xsd2pz vcm bs2p dacz daczb vdd vss switch_tg wn=16 wp=32
xsf2ps vsp bf2p p1 p1b vdd vss switch_tg wn=16 wp=32
xsf2pa outap bf2p p2 p2b vdd vss switch_tg wn=16 wp=32
xst2p gap vcm p1e p1eb vdd vss switch_tg

* auxiliary network, n side
xcs2n0 bs2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2n1 bs2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2n0 bf2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcf2n1 bf2n gan sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xss2n vsn bs2n p1 p1b vdd vss switch_tg wn=16 wp=32
xsd2np refn bs2n dacp dacpb vdd vss switch_tg wn=16 wp=32
xsd2nn refp bs2n dacn dacnb vdd vss switch_tg wn=16 wp=32
xsd2nz vcm bs2n dacz daczb vdd vss switch_tg wn=16 wp=32
xsf2ns vsn bf2n p1 p1b vdd vss switch_tg wn=16 wp=32
xsf2na outan bf2n p2 p2b vdd vss switch_tg wn=16 wp=32
xst2n gan vcm p1e p1eb vdd vss switch_tg

* coupling from the main output into the auxiliary virtual ground, with the adder trim
xcc outmp outmn gap gan vcm p1 p1b p2 p2b p1e p1eb cal calb t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss
+ trim_coupling

* auxiliary amplifier and its routing, outputs shorted in p1
xaux gan gap drvap drvan vcm ib_aux p1 p1b p2 p2b cmref_aux cmref_aux vdd vss ota_aux
xauxr gan gap outap outan vss route_aux
xsha outap outan p1 p1b vdd vss switch_tg

* adder: each CA in series between a crossed main output and an auxiliary output
* The auxiliary side opens first, at the fall of p2e, where it swings only tens of millivolts.
* Its channel charge splits between the auxiliary output and CA in a ratio that moves with the main
* output level through the main-side switch, so the auxiliary switches are kept small: at 16/32 um
* CA held up to 0.29 mV less than the live sum at a 0.4 V residue, at 4/8 um 0.04 mV.
xca1 resap resmn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66    $ CA = 500 fF, the next stage's load
xca2 resan resmp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsam1 outmn resmn p2 p2b vdd vss switch_tg wn=16 wp=32
xsaa1 outap resap p2e p2eb vdd vss switch_tg wn=4 wp=8    $ about 1 ns with CA, least charge
xsam2 outmp resmp p2 p2b vdd vss switch_tg wn=16 wp=32
xsaa2 outan resan p2e p2eb vdd vss switch_tg wn=4 wp=8
.ends signal_path
