.subckt calcomp_preamp inp inn outp outn ib vcm az azb azcm azcmb hold holdb vdd vss
* bias from the 10 uA reference
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode
xtail1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xtail2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xtail3 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA

* stage 1
xin1p o1n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for gm
xin1n o1p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for gm
xrl1p vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60k at 10 uA, gain near 10
xrl1n vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60k at 10 uA, gain near 10

* output offset storage of stage 1
xc1p i2p o1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against 25 fF of gate
xc1n i2n o1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against 25 fF of gate
xs1p i2p vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42 $ minimum, least charge
xs1n i2n vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42
xs1d i2p i2n az azb vdd vss switch_tg wn=0.42 wp=0.42

* stage 2
xin2p o2n i2p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xin2n o2p i2n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xrl2p vdd o2p vss sky130_fd_pr__res_high_po w=0.35 l=60 $ as stage 1
xrl2n vdd o2n vss sky130_fd_pr__res_high_po w=0.35 l=60 $ as stage 1

xc2p i3p o2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as stage 1
xc2n i3n o2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as stage 1
xs2p i3p vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42
xs2n i3n vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42
xs2d i3p i3n az azb vdd vss switch_tg wn=0.42 wp=0.42

* stage 3
xin3p o3n i3p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xin3n o3p i3n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as stage 1
xrl3p vdd o3p vss sky130_fd_pr__res_high_po w=0.35 l=60 $ as stage 1
xrl3n vdd o3n vss sky130_fd_pr__res_high_po w=0.35 l=60 $ as stage 1

* The last storage capacitors are cut from stage 3 at every fall of p2e, so the latch input is
* frozen before the bottom plates of the input capacitors open and throw their charge onto the
* preamplifier input.
xh3p o3p h3p hold holdb vdd vss switch_tg wn=1 wp=1 $ charge is divided by the gain
xh3n o3n h3n hold holdb vdd vss switch_tg wn=1 wp=1
xc3p outp h3p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against the latch gates
xc3n outn h3n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against the latch gates
xs3p outp vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42
xs3n outn vcm azcm azcmb vdd vss switch_tg wn=0.42 wp=0.42
xs3d outp outn az azb vdd vss switch_tg wn=0.42 wp=0.42
.ends calcomp_preamp
