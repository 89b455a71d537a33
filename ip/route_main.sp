.subckt route_main inp inn outp outn vss
* Stage routing from the main amplifier's pins, sized from the floorplan at about 0.08 fF per um of met2
* with its fringe: 60 um to the flip-around top plates and 190 um from each output to Cf1's switch, the
* adder, the Cc bus switch, the comparator and the CMFB taps.
cinp inp vss 5f
cinn inn vss 5f
coutp outp vss 15f
coutn outn vss 15f
.ends route_main
