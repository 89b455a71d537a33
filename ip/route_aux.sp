.subckt route_aux inp inn outp outn vss
* Stage routing from the auxiliary amplifier's pins, sized from the floorplan at about 0.08 fF per um of
* met2 with its fringe: 75 um of virtual ground past Cs2, Cf2, Cc and the trim bridge, and 125 um from each
* output to Cf2's switch, the adder and the comparator.
cinp inp vss 6f
cinn inn vss 6f
coutp outp vss 10f
coutn outn vss 10f
.ends route_aux
