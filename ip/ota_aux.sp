.subckt ota_aux inp inn outp outn vcm ib p1 p1b p2 p2b cmref cmref_gate vdd vss

* input pair
xm1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ lvt leaves the tail 0.25 V at 0.9 V input, 6 um fingers
xm2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm/Id near 16 at 200 uA

* NMOS cascodes
xm3 outn vbnc xn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps vbnc well below vdd, 8 um fingers
xm4 outp vbnc xp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as xm3

* PMOS cascodes
xm5 outn vbpc yn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ wide for 0.2 V saturation at 1.62 V, 20 um fingers
xm6 outp vbpc yp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ same as xm5

* PMOS loads
xm7 yn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ long for output resistance, 32 um fingers
xm8 yp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ same as xm7

* tail
xm9 tail ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=10 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ fixed 300 uA, 30 units, 12 um fingers
xm10 tail cmctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ CMFB share, 100 uA, 4 um fingers

* bias from ib
xb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit at the tail's density
xb2 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
xb3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ load replica at 1/10
xb4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xb5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, pair drains near 0.5 V
xb6 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xb7 vbpc vbpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.7 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ cascode replica at 1/21
xb10 pb vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.7 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ triode, about 0.3 V on the loads

* CMFB reference
* One side of the amplifier at 1/5 with its input at vcm drives its own CMFB device, so cmref is
* the gate voltage at which the tail balances the loads. Every device keeps the finger width of
* its original to match narrow-width effects, and the scale is not smaller because the corner
* models shift the threshold of narrow devices further. The replica output sits near 0.75 V
* instead of 0.9 V, which the cascodes absorb. It matches the amplifier within 3 mV at every corner.
* xr10's gate has its own pin, cmref_gate. The stage joins it to cmref, and the replica bench opens the
* replica loop there with its probe.
xr7 yr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ xm7 at 1/5, one finger, about 44 uA
xr5 cmref vbpc yr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ xm5 at 1/5, one finger
xr3 cmref vbnc xr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ xm3 at 1/5, one finger
xr1 xr vcm tr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ xm1 at 1/5
xr9 tr ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of xm9 at 1/5, one finger
xr10 tr cmref_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xm10 at 1/5, one finger
xcrf cmref vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, holds the loop back in p1 when the refresh caps are off

* CM sense
xc1 cmctl outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, small p1 load
xc2 cmctl outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ same as xc1

* CM refresh: vcm - cmref in p2, across the sense caps in p1
xc3 rbp rtp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, equal to the sense cap so a CM error halves each clock
xc4 rbn rtn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ same as xc3
* Every refresh switch is minimum size because 1 fC left on cmctl moves the output CM by 10 mV.
xs1 rtp vcm p2 p2b vdd vss switch_tg wn=0.42 wp=0.84 $ minimum, still settles early in the phase
xs2 rtn vcm p2 p2b vdd vss switch_tg wn=0.42 wp=0.84 $ same as xs1
xs3 rbp cmref p2 p2b vdd vss switch_tg wn=0.42 wp=0.84 $ same as xs1
xs4 rbn cmref p2 p2b vdd vss switch_tg wn=0.42 wp=0.84 $ same as xs1
xs5 rtp outp p1 p1b vdd vss switch_tg wn=0.42 wp=0.84 $ same as xs1
xs6 rtn outn p1 p1b vdd vss switch_tg wn=0.42 wp=0.84 $ same as xs1
xs7 rbp cmctl p1 p1b vdd vss switch_tg wn=0.42 wp=0.84 $ same as xs1
xs8 rbn cmctl p1 p1b vdd vss switch_tg wn=0.42 wp=0.84 $ same as xs1
* Dummy on cmctl, closed in p2. It takes back the channel charge and feedthrough that xs7 and
* xs8 leave on cmctl when p1 falls, which otherwise raised the p2 output CM by about 4 mV.
xs9 cmctl cmctl p1b p1 vdd vss switch_tg wn=0.42 wp=0.84 $ one xs7, matches the cmctl side of two
.ends ota_aux
