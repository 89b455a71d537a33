.subckt ota_aux_wires inp inn outp outn vss
* estimated routing, replaced by extraction once the cell is drawn
cinp inp vss 15f
cinn inn vss 15f
coutp outp vss 30f
coutn outn vss 30f
.ends ota_aux_wires
