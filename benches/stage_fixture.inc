* stage with fixed controls: conversion mode, trim code 16, supplies defined by each bench
vrp refp_s 0 1.3
rrp refp_s refp 20
crp refp 0 200p
vrn refn_s 0 0.5
rrn refn_s refn 20
crn refn 0 200p
vcmr vcm_s 0 0.9
rcm vcm_s vcm 20
ccm vcm 0 200p
iref vdd iref 10u
vcal cal 0 0
vplus plus 0 0
vaz az_en 0 0
vstrobe strobe_en 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 pwl(0 0 200n {vdd_logic})
rinp inp_s inp 50
rinn inn_s inn 50
xdut vdd 0 vdd_logic inp inn refp refn vcm iref clk cal plus az_en strobe_en
+ trim0 trim1 trim2 trim3 trim4 cmp dhi dlo resmp resmn resap resan residue_stage
