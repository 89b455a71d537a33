.subckt residue_stage vdd vss vdd_logic inp inn refp refn vcm iref clk cal plus az_en strobe_en
+ trim0 trim1 trim2 trim3 trim4 cmp dhi dlo resmp resmn resap resan

* bias and phases
xbias iref ib_main ib_aux ib_cal vdd vss bias
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clockgen

* control inputs: logic-supply buffers, then latches open in p1
* Controls change just after the clock rises, so every one is held through p2 and the gap after it.
xbc cal cal_d vdd_logic vss logic_buf
xbp plus plus_d vdd_logic vss logic_buf
xba az_en az_d vdd_logic vss logic_buf
xbs strobe_en strobe_d vdd_logic vss logic_buf
xbt0 trim0 trim0_d vdd_logic vss logic_buf
xbt1 trim1 trim1_d vdd_logic vss logic_buf
xbt2 trim2 trim2_d vdd_logic vss logic_buf
xbt3 trim3 trim3_d vdd_logic vss logic_buf
xbt4 trim4 trim4_d vdd_logic vss logic_buf
xlc cal_d p1 p1b cal_l cal_lb vdd vss ctrl_latch
xlp plus_d p1 p1b plus_l plus_lb vdd vss ctrl_latch
xla az_d p1 p1b az_l az_lb vdd vss ctrl_latch
xls strobe_d p1 p1b strobe_l strobe_lb vdd vss ctrl_latch
xlt0 trim0_d p1 p1b t0 t0b vdd vss ctrl_latch
xlt1 trim1_d p1 p1b t1 t1b vdd vss ctrl_latch
xlt2 trim2_d p1 p1b t2 t2b vdd vss ctrl_latch
xlt3 trim3_d p1 p1b t3 t3b vdd vss ctrl_latch
xlt4 trim4_d p1 p1b t4 t4b vdd vss ctrl_latch

* sampling bus: the input, or a reference pair crossed onto it during calibration
xsel cal_l cal_lb plus_l plus_lb sin sinb spf spfb smf smfb vdd vss input_select
xmip inp vsp sin sinb vdd vss switch_tg wn=24 wp=48     $ 1.2 pF behind it
xmin inn vsn sin sinb vdd vss switch_tg wn=24 wp=48
xmpp refp vsp spf spfb vdd vss switch_tg wn=24 wp=48
xmpn refn vsn spf spfb vdd vss switch_tg wn=24 wp=48
xmmp refn vsp smf smfb vdd vss switch_tg wn=24 wp=48
xmmn refp vsn smf smfb vdd vss switch_tg wn=24 wp=48

* sub-ADC and DAC controls
* The comparators strobe at the fall of p1, after the top plates have opened at the fall of p1e,
* so their kickback on the input cannot reach the sampled charge.
xsub inp inn refp refn p1 p1b p2 p2b cal_l plus_l dhi dlo dacp dacpb dacz daczb dacn dacnb vdd vss subadc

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

* main amplifier, outputs shorted in p1 so that Cc starts each amplify phase empty
xmain gmn gmp outmp outmn vcm ib_main p1 p1b p2 p2b vdd vss ota_main
xmainw gmn gmp outmp outmn vss ota_main_wires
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
xcc outmp outmn gap gan vcm p1e p1eb t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss trim_coupling

* auxiliary amplifier
xaux gan gap outap outan vcm ib_aux p1 p1b p2 p2b vdd vss ota_aux
xauxw gan gap outap outan vss ota_aux_wires
xsha outap outan p1 p1b vdd vss switch_tg

* adder: each CA in series between a crossed main output and an auxiliary output
* The auxiliary side opens first, at the fall of p2e, where it swings only tens of millivolts.
xca1 resap resmn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66    $ CA = 500 fF, the next stage's load
xca2 resan resmp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsam1 outmn resmn p2 p2b vdd vss switch_tg wn=16 wp=32
xsaa1 outap resap p2e p2eb vdd vss switch_tg wn=16 wp=32
xsam2 outmp resmp p2 p2b vdd vss switch_tg wn=16 wp=32
xsaa2 outan resan p2e p2eb vdd vss switch_tg wn=16 wp=32

* calibration comparator
xcal outmp outmn outap outan refp refn vcm ib_cal p1 p1b p2 p2b p2e p2eb plus_l az_l strobe_l cmp vdd vss calcomp
.ends residue_stage
