.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* input buffer
xnin1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnin2 ck clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin2 ck clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* early phases
* Each one rises only after the other full phase has been low for the non-overlap delay.
xne1a p1e_i clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne1b p1e_i p2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe1a e1_m clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1b p1e_i p2d e1_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xne2a p2e_i ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne2b p2e_i p1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe2a e2_m ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe2b p2e_i p1d e2_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* late phases: OR of the early phase and its delayed copy, so they fall one delay later
xnd1a d1_1 p1e_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ long L sets the delay
xpd1a d1_1 p1e_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd1b d1_2 d1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd1b d1_2 d1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xno1a p1_n p1e_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1b p1_n d1_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1a o1_m p1e_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo1b p1_n d1_2 o1_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno1i p1_i p1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1i p1_i p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xnd2a d2_1 p2e_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2a d2_1 p2e_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd2b d2_2 d2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2b d2_2 d2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xno2a p2_n p2e_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno2b p2_n d2_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2a o2_m p2e_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo2b p2_n d2_2 o2_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno2i p2_i p2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2i p2_i p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap delays, about 1 ns, room for the sub-ADC decision between p1 and p2
xng1a g1_1 p1_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg1a g1_1 p1_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng1b p1d g1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg1b p1d g1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng2a g2_1 p2_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2a g2_1 p2_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xng2b p2d g2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg2b p2d g2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26

* p1 drivers, true (four stages) and complement (three stages), about 3 pF each
xnp1a p1_a p1_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp1a p1_a p1_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp1b p1_b p1_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpp1b p1_b p1_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnp1c p1_c p1_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpp1c p1_c p1_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnp1d p1 p1_c vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6    $ 3 pF of gates in 0.3 ns
xpp1d p1 p1_c vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129
xnq1a p1b_a p1_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq1a p1b_a p1_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnq1b p1b_b p1b_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpq1b p1b_b p1b_a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xnq1c p1b p1b_b vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
xpq1c p1b p1b_b vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129

* p2 drivers
xnp2a p2_a p2_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp2a p2_a p2_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2b p2_b p2_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpp2b p2_b p2_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnp2c p2_c p2_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpp2c p2_c p2_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnp2d p2 p2_c vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
xpp2d p2 p2_c vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129
xnq2a p2b_a p2_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq2a p2b_a p2_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnq2b p2b_b p2b_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpq2b p2b_b p2b_a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xnq2c p2b p2b_b vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
xpq2c p2b p2b_b vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129

* early phase drivers, about 1 pF each
xnp3a p1e_a p1e_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3a p1e_a p1e_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp3b p1e p1e_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpp3b p1e p1e_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
xnq3a p1eb_a p1e_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq3a p1eb_a p1e_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq3b p1eb_b p1eb_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpq3b p1eb_b p1eb_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnq3c p1eb p1eb_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpq3c p1eb p1eb_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

xnp4a p2e_a p2e_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4a p2e_a p2e_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp4b p2e p2e_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpp4b p2e p2e_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
xnq4a p2eb_a p2e_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq4a p2eb_a p2e_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq4b p2eb_b p2eb_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpq4b p2eb_b p2eb_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnq4c p2eb p2eb_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpq4c p2eb p2eb_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
.ends clockgen
