.subckt calcomp mp mn ap an refp refn vcm ib p1 p1b p2 p2b p2e p2eb plus az_en strobe_en cmp vdd vss
* bottom-plate selects
xplusb plus plusb vdd vss gate_inv
xselab p2 plusb selab vdd vss gate_nand2
xsela selab sela vdd vss gate_inv wn=1 wp=2 $ four switches a line
xselbb p2 plus selbb vdd vss gate_nand2
xselb selbb selb vdd vss gate_inv wn=1 wp=2

* CMa takes the main output in cycle A and -vref in cycle B
xsma1 mp bap sela selab vdd vss switch_tg wn=1 wp=2 $ 48 ns to settle 100 fF, small charge
xsma2 refn bap selb selbb vdd vss switch_tg wn=1 wp=2
xsma3 mn ban sela selab vdd vss switch_tg wn=1 wp=2
xsma4 refp ban selb selbb vdd vss switch_tg wn=1 wp=2
xcmap sp bap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, kT/C well below the offset
xcman sn ban sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcmap

* CMb takes +vref in cycle A and the main output in cycle B
xsmb1 refp bbp sela selab vdd vss switch_tg wn=1 wp=2
xsmb2 mp bbp selb selbb vdd vss switch_tg wn=1 wp=2
xsmb3 refn bbn sela selab vdd vss switch_tg wn=1 wp=2
xsmb4 mn bbn selb selbb vdd vss switch_tg wn=1 wp=2
xcmbp sp bbp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcmap
xcmbn sn bbn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcmap

* CX takes the auxiliary output in both cycles
xsx1 ap bxp p2 p2b vdd vss switch_tg wn=1 wp=2 $ as xsma1
xsx2 an bxn p2 p2b vdd vss switch_tg wn=1 wp=2
xcxp sp bxp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcmap
xcxn sn bxn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcmap

* p1 delayed by about 1 ns
xdly1 p1 dly1 vdd vss gate_inv wn=0.42 wp=0.42 l=1.5 $ long l sets the delay
xdly2 dly1 p1d vdd vss gate_inv wn=0.42 wp=0.84 l=1.5

* Auto-zero shorts each differential pair of nodes until the fall of p2e, but ties them to vcm
* only for the first few nanoseconds. The charge of the vcm switches, which differs between sides
* by their mismatch, is then shared out by the short before the short itself opens.
xearly1 p2e p2en vdd vss gate_inv
xearlyr p2en early_rc vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k with 50 fF, about 4 ns
xearlyc early_rc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xearly2 early_rc early_b vdd vss gate_inv
xearly3 early_b early vdd vss gate_inv
xaz_enb az_en az_enb vdd vss gate_inv
xazb az_en p2e azb vdd vss gate_nand2
xaz azb az vdd vss gate_inv
xazcm1 p2e early azcm1 vdd vss gate_nand2
xazcm azcm1 az_enb azcm vdd vss gate_nor2
xazcmb azcm azcmb vdd vss gate_inv
xazp sp vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42 $ minimum, least charge
xazn sn vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42
xazd sp sn az azb vdd vss switch_tg wn=2 wp=4 $ settles the summing nodes within 10 ns at ss_cold

* preamplifier and latch
xpre sp sn lp ln ib vcm az azb azcm azcmb p2e p2eb vdd vss calcomp_preamp
xstb strobe_en p1d strobeb vdd vss gate_nand2
xstr strobeb strobe vdd vss gate_inv wn=1 wp=2 $ drives the latch tail and resets
xlatch lp ln ln lp strobe cmp cmpb vdd vss strongarm
.ends calcomp
