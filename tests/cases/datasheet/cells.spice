* The cells of bench stage
* ota_main, extracted by Magic
.subckt ota_main inp inn outp outn vcm ib p1 p1b p2 p2b cmbias cmbias_gate vdd vss
.ends
* ota_aux, extracted by Magic
.subckt ota_aux inp inn outp outn vcm ib p1 p1b p2 p2b cmref vdd vss
.ends
* bias
.subckt bias iref ib_main ib_aux ib_cal vdd vss
.ends
