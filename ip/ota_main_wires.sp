.subckt ota_main_wires inp inn outp outn vss
cinp inp vss 15f
cinn inn vss 15f
coutp outp vss 30f
coutn outn vss 30f
.ends ota_main_wires
