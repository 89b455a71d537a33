calibration comparator noise in cycle B, .noise of the preamplifier on its input capacitors (an estimate)
.include $ROOT/ip/calcomp.sp

vdd vdd 0 {vdd}
iib vdd ib 10u

* references, common mode and amplifier outputs are noiseless here, since their noise is the stage's
vrefp refp 0 1.3
vrefn refn 0 0.5
vvcm vcm 0 0.9
vmp mp 0 dc 0.9 ac 0.5
vmn mn 0 dc 0.9 ac 0.5 180
vap ap 0 0.9
van an 0 0.9

* cycle B just before p2e falls: CMb on the main outputs, auto-zero open, last stage still on its storage
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0
vplus plus 0 {vdd}
vaz az_en 0 0
vstrobe strobe_en 0 0

xdut mp mn ap an refp refn vcm ib p1 p1b p2 p2b p2e p2eb plus az_en strobe_en cmp vdd 0 calcomp

* The nodes that auto-zero leaves floating sit at vcm, where the ties put them, through 1e9 H chokes
* that play no part above a few hertz.
lsp xdut.sp vcm 1e9
lsn xdut.sn vcm 1e9
li2p xdut.xpre.i2p vcm 1e9
li2n xdut.xpre.i2n vcm 1e9
li3p xdut.xpre.i3p vcm 1e9
li3n xdut.xpre.i3n vcm 1e9
llp xdut.lp vcm 1e9
lln xdut.ln vcm 1e9
.options rshunt=1e15

.control
* never use KLU here, it breaks .noise
op

* gains per volt of span: to the latch input, to the summing nodes, and of the first stage
ac lin 1 1meg 1meg
let span_gain = mag(v(xdut.lp) - v(xdut.ln))
let attenuation = mag(v(xdut.sp) - v(xdut.sn))
let first_gain = mag(v(xdut.xpre.o1p) - v(xdut.xpre.o1n))/attenuation
let store_ff = @c.xdut.xpre.xc1p.c1[capacitance]*1e15
echo "span_gain = $&span_gain"
echo "attenuation = $&attenuation"
echo "first_gain = $&first_gain"
echo "store_ff = $&store_ff"

* output noise density at the latch input
* The store and compare one clock apart weigh the density by a cosine of 10 MHz period, so the
* sweep must resolve it wherever the density counts.
noise v(xdut.lp, xdut.ln) vmp dec 200 1k 10g 1
wrdata comparator_noise.txt noise1.onoise_spectrum
rusage time
.endc
.end
