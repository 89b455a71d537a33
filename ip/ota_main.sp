.subckt ota_main inp inn outp outn vcm ib p1 p1b p2 p2b cmbias cmbias_gate vdd vss

* bias
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, low overdrive, one finger as wide as those of xm7
xmb1 vpb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA for the pmos mirror, one finger
xmb2 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA for the load cascode bias, one finger
xpb vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ low overdrive, long for mirror accuracy, 16 um fingers
xpb1 vcn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA into the cascode stack, 16 um fingers
xpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high overdrive, about 0.3 V across each load
xnc1 vcn vcn vx vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ twice the cascode density
xnc2 vx vx vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sets the input-pair drains near 0.5 V, 8 um fingers
xpb2 vbt vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA into the tail unit, 16 um fingers
xmbt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, long for tail output resistance, one finger
xmt tail vbt vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ 20 units, 0.2 mA, 20 um fingers

* input pair with cascodes
xm1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short and narrow for feedback factor, four 4 um fingers in common centroid
xm2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short and narrow for feedback factor, four 4 um fingers in common centroid
xm11 fp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, lifts first-stage gain, 8 um fingers
xm12 fn vcn dn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, lifts first-stage gain, 8 um fingers

* cascoded first-stage loads
* The load gates sit at the midpoint of two resistors, so the loads are current sources for the
* differential signal and diodes for the common mode, which fixes the first-stage common mode.
xm3 lp cmf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ same l as second stage, 21 um fingers
xm4 ln cmf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ same l as second stage, 21 um fingers
xm13 fp vcp lp vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ cascode, lifts first-stage gain, 21 um fingers
xm14 fn vcp ln vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ cascode, lifts first-stage gain, 21 um fingers
xr1 fp cmf vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kohm, first-stage gain
xr2 fn cmf vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kohm, first-stage gain
* The resistors alone put a pole near 3 MHz in the first-stage common-mode loop and ring the CMFB.
* Bypass capacitors keep the load gates on the common mode at high frequency.
xcf1 fp cmf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
xcf2 fn cmf sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF

* second stage
* Each device is ten copies of its replica device below, so the replica also tracks the
* width-dependent model terms. Most of the sink sits on cmg to stiffen the common mode
* against the swing-dependent load current in p2.
xm5 outp fp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.4 mA, ratio trimmed for the higher vsd
xm6 outn fn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.4 mA, ratio trimmed for the higher vsd
xm7 outp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 units fixed
xm8 outn ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 units fixed
xm9 outp cmg vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 units from CMFB
xm10 outn cmg vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 units from CMFB

* Miller compensation
xrzp fp zp vss sky130_fd_pr__res_high_po w=0.69 l=1 $ about 1 kohm, zero in left half plane
xrzn fn zn vss sky130_fd_pr__res_high_po w=0.69 l=1 $ about 1 kohm, zero in left half plane
xcmp zp outp sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF, loop bandwidth
xcmn zn outn sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF, loop bandwidth

* first-stage reset
* Shorting the outputs alone leaves the Miller capacitors charged, and the second stage keeps
* driving the previous residue into the output short. Shorting the first stage clears both.
xsf fp fn p1 p1b vdd vss switch_tg wn=4 wp=8 $ clears the Miller charge within p1

* replica of one second-stage side
* The refresh bias is the sink gate voltage at which a tenth-scale copy of the second stage
* balances with its output at vcm. Biasing the refresh pair from ib instead leaves the output
* common mode off by the sink-to-load current mismatch, which moves with corner and supply.
xr5 replica cmf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ xm5 / 10, gate at the first-stage common mode
xr7 replica ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xm7 / 10
xr9 replica cmbias_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ xm9 / 10

* replica servo, holds the replica output at vcm
* xr9's gate has its own pin, cmbias_gate. The stage joins it to cmbias, and the replica bench opens the
* servo loop there with its probe.
xa1 ampd replica amptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 cmbias vcm amptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 ampd ampd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4 cmbias ampd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa5 amptail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 uA
xcr replica cmbias sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF Miller, splits the servo poles

* switched-capacitor common-mode feedback
* The sense pair is always on. The refresh pair is charged to vcm - v(cmbias) in p2 and shares that
* charge with the sense pair in p1, so the amplify phase sees only the sense pair.
xccp outp cmg sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF sense
xccn outn cmg sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF sense
xcrp rpt rpb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF refresh
xcrn rnt rnb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF refresh
xs1 rpt vcm p2 p2b vdd vss switch_tg wn=1 wp=2 $ small, 200 fF settles in ns
xs2 rpb cmbias p2 p2b vdd vss switch_tg wn=1 wp=2
xs3 rnt vcm p2 p2b vdd vss switch_tg wn=1 wp=2
xs4 rnb cmbias p2 p2b vdd vss switch_tg wn=1 wp=2
xs5 rpt outp p1 p1b vdd vss switch_tg wn=1 wp=2
xs6 rpb cmg p1 p1b vdd vss switch_tg wn=1 wp=2
xs7 rnt outn p1 p1b vdd vss switch_tg wn=1 wp=2
xs8 rnb cmg p1 p1b vdd vss switch_tg wn=1 wp=2
.ends ota_main
