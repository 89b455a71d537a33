* Stand-in sub-ADC with ideal comparators at the thresholds that the test sets, for the threshold search
.subckt subadc inp inn refp refn p1e p1eb p2 p2b cal plus dhi dlo dacp dacpb dacz daczb dacn dacnb vdd vss
bhi dhi vss v = 1.8*u(v(inp, inn) - high_threshold)
blo dlo vss v = 1.8*u(v(inp, inn) - low_threshold)
rload refp refn 1meg
.ends subadc
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
c1 top bottom {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
