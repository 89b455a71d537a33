ota_main memory of the previous residue after a sample phase

* supplies and references
vdda vdda 0 {vdd}
vsup vdd 0 {vdd}
iib vdda ib 10u
vcms vcms 0 0.9
rcms vcms vcm 50
vauxs vauxs 0 0.9
rauxs vauxs aux 100
vinas vinas 0 0.7
rina vinas vina 50
vinbs vinbs 0 1.1
rinb vinbs vinb 50

* phases, starting inside a sample phase
vp1 p1 0 pulse({vdd} 0 51.3n 0.2n 0.2n 50.5n 100n)
vp1b p1b 0 pulse(0 {vdd} 51.3n 0.2n 0.2n 50.5n 100n)
vp1e p1e 0 pulse({vdd} 0 50.3n 0.2n 0.2n 51.5n 100n)
vp1eb p1eb 0 pulse(0 {vdd} 50.3n 0.2n 0.2n 51.5n 100n)
vp2 p2 0 pulse(0 {vdd} 52.3n 0.2n 0.2n 48.5n 100n)
vp2b p2b 0 pulse({vdd} 0 52.3n 0.2n 0.2n 48.5n 100n)

* amplifier and wire estimate
xota sa sb op on vcm ib p1 p1b p2 p2b vdda 0 ota_main
xwire sa sb op on 0 ota_main_wires

* operating point of the CMFB charge, as in the loop bench
bcm ncm 0 v = v(xota.cmbias) + 0.5*(v(op)+v(on)) - v(vcm)
lcm ncm xota.cmg 1e9

* flip-around network, d = 0: the sample of -0.4 V on side a gives +0.8 V out
xcsa sa bsa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfa sa bfa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1a bsa vcm p2 p2b vdd 0 switch_tg
xs2a bsa vina p1 p1b vdd 0 switch_tg
xs3a bfa on p2 p2b vdd 0 switch_tg
xs4a bfa vina p1 p1b vdd 0 switch_tg
xs5a sa vcm p1e p1eb vdd 0 switch_tg
xcsb sb bsb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfb sb bfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1b bsb vcm p2 p2b vdd 0 switch_tg
xs2b bsb vinb p1 p1b vdd 0 switch_tg
xs3b bfb op p2 p2b vdd 0 switch_tg
xs4b bfb vinb p1 p1b vdd 0 switch_tg
xs5b sb vcm p1e p1eb vdd 0 switch_tg

* amplify-phase loads per side: adder, coupling, comparator
xsap op cap p2 p2b vdd 0 switch_tg
xcap cap aux sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsan on can p2 p2b vdd 0 switch_tg
xcan can aux sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xscp op ccp p2 p2b vdd 0 switch_tg wn=4 wp=8
xccp ccp aux sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xscn on ccn p2 p2b vdd 0 switch_tg wn=4 wp=8
xccn ccn aux sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xskp op ckp p2 p2b vdd 0 switch_tg wn=2 wp=4
xckp ckp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xskn on ckn p2 p2b vdd 0 switch_tg wn=2 wp=4
xckn ckn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
rcap cap aux 1e12
rcan can aux 1e12
rccp ccp aux 1e12
rccn ccn aux 1e12
rckp ckp 0 1e12
rckn ckn 0 1e12

* sample-phase output short, 100 ohm class
xsh op on p1 p1b vdd 0 switch_tg wn=12 wp=24

.control
set noaskquit
save op on
tran 20p 151n
let vod = v(op) - v(on)
meas tran vod_p2 find vod at=100n
meas tran vod_p1 find vod at=150n
let memory_pct = 100*abs(vod_p1)/0.8
echo "vod_amplify_v = $&vod_p2"
echo "memory_pct = $&memory_pct"
.endc
.end
