.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* input inverters
xnin clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ nine gates, keeps p1e and p1eb within 30 ps
xpin clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnck clk_d clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ p2eb rises 25 ps after p2e falls
xpck clk_d clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* p1 = (clk and p2b_late) or p1e_late
* One gate and one inverter drive each phase, and both delays are poly RC taken from the driven
* outputs, so the phases keep their order whatever their loads. The RC spreads less over the corners
* than the long-channel inverters that it replaced.
xr1g p1b p1b_late vss sky130_fd_pr__res_high_po w=0.35 l=22    $ gap of 1.1 to 1.6 ns
xc1g vss p1b_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ with the gates, about 65 fF
xr1h p1e p1e_late vss sky130_fd_pr__res_high_po w=0.35 l=22    $ early phase leads by 0.9 to 1.6 ns
xc1h vss p1e_late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ with the gates, about 50 fF
xn1a p1_n clk p1_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 0.2 pF of driver gates
xn1b p1_s p2b_late vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1c p1_n p1e_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ only holds p1 high, not timed
xp1a p1_t clk vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1b p1_t p2b_late vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1c p1_n p1e_late p1_t vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn1d p1 p1_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58    $ 3 pF of switch gates in 0.8 ns at ss_cold
xp1d p1 p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xn1e p1_buf p1_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ p1b crosses within 0.1 ns of p1
xp1e p1_buf p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn1f p1b p1_buf vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58    $ as p1
xp1f p1b p1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58

* early phases: p1e = clk and p1, so it falls with the clock and rises after p1
xn1g p1e_n p1_buf p1e_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ fan-out of 4 onto the 12/24 inverter
xn1h p1e_s clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1g p1e_n p1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1h p1e_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1i p1e p1e_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 0.8 pF in 0.6 ns at ss_cold
xp1i p1e p1e_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn1j p1eb_n p1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ matched to the NAND above
xn1k p1eb_n clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1j p1eb_s clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1k p1eb_n p1_n p1eb_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1l p1eb p1eb_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ as p1e
xp1l p1eb p1eb_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* p2 = (clk_n and p1b_late) or p2e_late
xr2g p2b p2b_late vss sky130_fd_pr__res_high_po w=0.35 l=22
xc2g vss p2b_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2h p2e p2e_late vss sky130_fd_pr__res_high_po w=0.35 l=22
xc2h vss p2e_late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2a p2_n clk_n p2_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b p2_s p1b_late vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c p2_n p2e_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2a p2_t clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2b p2_t p1b_late vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2c p2_n p2e_late p2_t vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2d p2 p2_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp2d p2 p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xn2e p2_buf p2_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2e p2_buf p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn2f p2b p2_buf vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp2f p2b p2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58

* p2eb takes the clock one stage late, so the adder switch turns off on its n side first. With p2eb
* rising 40 ps before p2e fell, the adder held a different charge and the gain error at tt moved by 0.019 %.
xn2g p2e_n p2_buf p2e_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2h p2e_s clk_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2g p2e_n p2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2h p2e_n clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2i p2e p2e_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2i p2e p2e_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2j p2eb_n p2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2k p2eb_n clk_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2j p2eb_s clk_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2k p2eb_n p2_n p2eb_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2l p2eb p2eb_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2l p2eb p2eb_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends clockgen
