.subckt switch_tg a b en enb vdd vss wn=12 wp=24
* lvt pair: regular-threshold gates are off at mid-scale at ss_cold
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends switch_tg
