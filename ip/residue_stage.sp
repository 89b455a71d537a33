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

* signal path, each amplifier pin joined to its network
xpath vsp vsn refp refn vcm ib_main ib_aux p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dacp dacpb dacz daczb dacn dacnb cal_l cal_lb t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b
+ outmp outmn outap outan outmp outmn outap outan resmp resmn resap resan vdd vss signal_path

* calibration comparator
xcal outmp outmn outap outan refp refn vcm ib_cal p1 p1b p2 p2b p2e p2eb plus_l az_l strobe_l cmp vdd vss calcomp
.ends residue_stage
