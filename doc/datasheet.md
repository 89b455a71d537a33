# gopen-residue datasheet

gopen-residue is the first stage of a 10-bit, 10 MS/s pipeline ADC on the SKY130 kit. It samples a 1.6 Vpp
differential input, resolves it into a 1.5-bit code d of -1, 0 or +1, and hands the residue 2 vin - d vref
(vref = 0.8 V) to the next stage on its 0.5 pF sampling capacitors. Its gain must be exactly two, because the
later stages and the digital correction assume it, and the stage calibrates that gain itself after reset.

The stage uses gain-mismatch-insensitive parallel opamp gain enhancement. A two-stage Miller amplifier
drives the main network, whose output vm1 carries that amplifier's finite-gain error. A telescopic
auxiliary amplifier in a second network of the same gain senses vm1 through a coupling capacitor Cc in its
virtual ground, so its output vm2 carries the opposite error. The series adder capacitors CA sum the two
outputs, and what is left is the product of the two loops' errors plus (1 - c) vm1, where c = Cc / Cf2.
A 5-bit trim of Cc sets c, and the calibration logic finds the code from the residue span at plus and minus
full scale, weighed against 2 vref by a comparator.

## Block diagram

```
            +------------------ clockgen: p1 p1e p2 p2e from clk ------------------+
            |                                                                       |
 inp/inn -->+--[input select]--+--Cs1/Cf1--> ota_main ----+--- outm ---+---CA (crossed)--+--> resmp/resmn
 refp/refn -+                  |                          |            |                 |    resap/resan
            |                  |  trim_coupling (Cc, on vcm in p1) +   +-> calcomp --> cmp
            |                  +--Cs2/Cf2--> ota_aux  <---+                 ^
            |                                    +------------ outa --------+--CA-----+
            +--> subadc (two StrongARM at +-vref/4) --> dhi/dlo, DAC switch controls
 clk, cal, plus, az_en, strobe_en, trim[4:0] --> logic buffers (vdd_logic) --> p1 latches
 iref 10 uA --> bias --> ota_main, ota_aux, calcomp
```

The clock is high in the sample phase (p1). The amplify phase (p2) follows after a gap of at most 2 ns, and
the residue is frozen when the auxiliary side of CA opens at the fall of p2e, 45 ns after p2 rises at every
corner. The next stage reads the residue across CA between the falls of p2e and p2. It takes the residue as the
charge on the auxiliary-side plates, with resap and resan on its summing nodes and resmp and resmn on its driven
side. The main-side plates take their switch's charge when p2 falls, so their charge, and the voltage across CA
after that fall, is not the residue.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | analog supply, 1.62 to 1.98 V |
| vdd_logic | supply | the same supply as the logic drivers see it |
| inp, inn | input | differential input, 0.9 V common mode, 1.6 Vpp full scale |
| refp, refn, vcm | input | 1.3 V, 0.5 V and 0.9 V references |
| iref | input | 10 uA reference current into the bias block |
| clk | input | 10 MHz sample clock, high in the sample phase |
| cal, plus, az_en, strobe_en | input | calibration controls from cal_ctrl |
| trim[4:0] | input | trim code of Cc from cal_ctrl |
| cmp | output | calibration comparator decision ("span larger than 2 vref"), held until the next strobe |
| dhi, dlo | output | sub-ADC thermometer code (d = +1 with both high, -1 with both low) |
| resmp, resmn, resap, resan | output | adder plates, main and auxiliary side; the residue is (resap - resmn) - (resan - resmp); the next stage's summing nodes take resap and resan |

The calibration controller `cal_ctrl` (`rtl/cal_ctrl.sv`) drives the calibration pins. It waits for the
common-mode loops for 8 clocks, binary-searches the trim code from code 16 with one bit every two clocks
(cycle A stores minus full scale, cycle B compares plus full scale), and then makes eight tracking
comparisons that step the code up or down by one. The latch fires at the start of the clock after cycle B,
and its decision reaches the trim in that clock's sample phase, so the next cycle A already runs on the new
code. The rounded mean of the tracked codes is latched, and done rises 35 clocks after reset release.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Sample rate | 10 MS/s, 50 % duty |
| Input | 100 ohm differential source, 200 ps edges |
| Load | 0.5 pF per side (CA, the next stage's sampling capacitors) |
| References | refp, refn and vcm each from a source of at most 35 ohm, with at least 200 pF at the pin |
| Corners signed off | tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V), ss_hot (85 C, 1.62 V), ff_hot (85 C, 1.98 V), and mismatch samples at tt |

During calibration the stage samples refp and refn, crossed onto its input, as the signal, while the DAC
and the calibration comparator take them in the amplify phase. A weak reference source lets vref sag at the
sample instants and recover between phases, so the span that calibration measures is no longer the one that
conversion sees. The comparisons run half a trim step from the decision, so calibration still latches the
nearest code up to a point and then lands one code off. With refp, refn and vcm each through 40 ohm, the stage
at ss_cold latched code 15 with +0.057 % instead of code 16 with -0.0095 %, and through 50 ohm tt did the
same. At 35 ohm both corners latched code 16, and so did ss_cold at 38 ohm and tt at 40 ohm (stage bench,
dev runs). vcm alone through 1 kohm at ss_cold and 300 ohm at tt, with refp and refn at 30 ohm, still gave
code 16, so refp and refn set the limit. The reference buffer must hold each pin within 35 ohm, which leaves some margin below
the 40 ohm that failed, and the stage and comparator benches run at that value. The other block benches use
20 ohm. These dev runs were made before the two-clock comparison, the new clock generator and the wider
fingers, and have not been repeated since. The stage bench at 35 ohm still latched code 16 at every corner in
the run of 19c227e.

## Performance

Each row below holds at every corner, with its worst figure and where it was found. Both amplifiers with
their CMFB are simulated as extracted from their layouts in every bench that holds them. Sign-off names such
a row "on the schematic" because the bench also holds blocks that stay schematic (switches, capacitor
arrays, comparators, clock generator). The noise row is an estimate from .noise plus sampled kT/C, because
ngspice has no periodic noise analysis. The model rows come from the model bench.

<!-- results start: written by scripts/doc_tables.py -->
From `.ci/run` (`make check`: every configuration in `signoff/`, each run whole) on a clean clone of commit 19c227e, 47 minutes of wall time and 328 CPU minutes on 8 cores. All three configurations ended in SIGNOFF PASS, and every row below was met. Both amplifiers are simulated as extracted from their layouts in every bench that holds them; signoff names such a row "on the schematic" because its bench also holds blocks that stay schematic (switches, capacitor arrays, comparators, clock generator), and a row without that word comes from a bench that holds only the drawn cells or from a logic or flow bench. The trim steps come from the schematic of the coupling network, the SNDR from the model with parameters from that run's block runs, and the noise row is an estimate from .noise plus sampled kT/C. In the same run, `signoff/ota_main.toml` and `signoff/ota_aux.toml` passed DRC (KLayout and Magic), LVS and extraction, and all four planted faults were caught. Items not yet built or met, among them the CPU time of CI, one mismatch sample that calibrated one code off the nearest and two noisy model calibrations at ff_hot, stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain error after calibration, from the residue span at plus and minus full scale | at most 0.15 | 0.0094565 | % | ss_cold | 0.0013766 | 0.0094565 | met on the schematic |
| gain error after calibration, worst mismatch sample | at most 0.15 | 0.040288 | % | tt sample 5 | 0.0035304 | 0.040288 | met on the schematic |
| gain error after calibration, stretch goal | at most 0.05 | 0.0094565 | % | ss_cold | 0.0013766 | 0.0094565 | met on the schematic (stretch) |
| clocks from reset release until the trim code is latched and done is raised | at most 64 | 35 | clocks | tt | 35 | 35 | met on the schematic |
| largest residue error over a full-scale input staircase after calibration, in 10-bit LSB at the input | at most 1 | 0.02929 | LSB | tt | 0.02929 | 0.02929 | met on the schematic |
| largest residue error over a full-scale input staircase after calibration, in 10-bit LSB at the input | at most 1 | 0.02929 | LSB | tt | 0.017019 | 0.02929 | met on the schematic |
| clocks after the supply ramp until both output common modes are within 20 mV of 0.9 V | at most 16 | 10 | clocks | ss_cold | 8 | 10 | met on the schematic |
| supply power while converting, calibration logic excluded | at most 7 | 3.1557 | mW | tt | 3.1557 | 3.1557 | met on the schematic |
| full-scale settling error at the end of a 45 ns amplify phase | at most 0.05 | 0.0013587 | % | ss_hot | 0.00023543 | 0.0013587 | met on the schematic |
| phase margin of the main amplifier loop in the amplify phase | at least 55 | 78.675 | deg | ff_hot | 78.675 | 92.926 | met on the schematic |
| phase margin of the auxiliary amplifier loop in the amplify phase | at least 55 | 88.987 | deg | ff_hot | 88.987 | 105.06 | met on the schematic |
| phase margin of the main amplifier's common-mode loop | at least 55 | 117.1 | deg | ss_hot | 117.1 | 122.92 | met on the schematic |
| phase margin of the auxiliary amplifier's common-mode loop | at least 55 | 67.728 | deg | ff_hot | 67.728 | 73.346 | met on the schematic |
| input-referred differential noise, estimated from .noise plus sampled kT/C | at most 250 | 215.38 | uV rms | ff_hot | 135.69 | 215.38 | met on the schematic |
| input-referred rejection of 20 mV of 1 MHz supply ripple, worst mismatch sample | at least 46 | 66.628 | dB | tt sample 14 | 66.628 | 76.916 | met on the schematic |
| residual offset of the auto-zeroed calibration comparator, referred to the residue at its input capacitors, worst mismatch sample | at most 0.5 | 0.26491 | mV | tt sample 2 | 0.032022 | 0.26491 | met on the schematic |
| largest difference between model and transistor gain error over the trim codes tried | at most 0.02 | 0.016898 | pp | tt | 0.016898 | 0.016898 | met on the schematic |
| smallest gain change between adjacent trim codes, extracted from the coupling network | at least 0.025 | 0.052109 | % | ff_hot | 0.052109 | 0.065344 | met on the schematic |
| largest gain change between adjacent trim codes, extracted from the coupling network | at most 0.075 | 0.065564 | % | ss_cold | 0.052395 | 0.065564 | met on the schematic |
| gain change from trim code 0 to code 31, extracted from the coupling network | at least 1.5 | 1.6165 | % | ff_hot | 1.6165 | 2.0288 | met on the schematic |
| 10-bit pipeline SNDR near Nyquist, model with ideal later stages | at least 58 | 60.623 | dB | ff_hot | 60.623 | 61.072 | met on the schematic (stretch) |
| failed checks of the self-checking bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs that are unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| violations left by the detailed router | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 15.57 | ns | tt | 15.57 | 15.57 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.12 | ns | tt | 0.12 | 0.12 | met |
| phase margin of the main amplifier's replica servo that sets the CMFB reference, lower of the two phases | at least 55 | 90.772 | deg | ss_cold | 90.772 | 91.021 | met |
| phase margin of the auxiliary amplifier's half-circuit replica that sets its CMFB reference, lower of the two phases | at least 55 | 77.41 | deg | ff_hot | 77.41 | 83.102 | met |
| largest on-resistance of the standard transmission gate from 0.45 to 1.35 V | at most 1000 | 844.08 | ohm | ss_cold | 231.56 | 844.08 | met on the schematic |
| settling of the comparator's auto-zero short across its summing nodes, to 1e-4 | at most 25 | 9.1342 | ns | ss_cold | 1.4473 | 9.1342 | met on the schematic |
| settling of a comparator input select onto its input capacitor, to 1e-4 | at most 25 | 3.1444 | ns | ss_hot | 1.776 | 3.1444 | met on the schematic |
| settling of the largest trim unit's select onto its unit, to 1e-4 | at most 25 | 5.1528 | ns | ss_hot | 2.665 | 5.1528 | met on the schematic |
| settling of the auxiliary-side adder switch onto CA, to 1e-4 | at most 25 | 9.5243 | ns | ss_cold | 2.4968 | 9.5243 | met on the schematic |
| residual offset of the auto-zeroed calibration comparator driven by the signal path, referred to the residue at its input capacitors, nominal devices | at most 0.5 | 0.11785 | mV | ff_hot | 0.051687 | 0.11785 | met on the schematic |
| wrong sub-ADC codes or overlapping DAC controls over six inputs either side of the thresholds | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| gap from the fall of p1 to the rise of p2, with the stage's loads | at least 1 | 1.1422 | ns | ff_hot | 1.1422 | 1.6354 | met on the schematic |
| gap from the fall of p1 to the rise of p2, with the stage's loads | at most 2 | 1.6354 | ns | ss_hot | 1.1422 | 1.6354 | met on the schematic |
| gap from the fall of p2 to the rise of p1, with the stage's loads | at least 1 | 1.138 | ns | ff_hot | 1.138 | 1.6046 | met on the schematic |
| gap from the fall of p2 to the rise of p1, with the stage's loads | at most 2 | 1.6046 | ns | ss_hot | 1.138 | 1.6046 | met on the schematic |
| rise of p1e after the rise of p1 | at least 0 | 0.10558 | ns | ff_hot | 0.10558 | 0.17775 | met on the schematic |
| rise of p2e after the rise of p2 | at least 0 | 0.09792 | ns | ff_hot | 0.09792 | 0.16953 | met on the schematic |
| main amplifier's output common mode against 0.9 V after 23 clocks from power-up | at most 10 | 5.1461 | mV | ff_hot | 1.0471 | 5.1461 | met on the schematic |
| auxiliary amplifier's output common mode against 0.9 V after 23 clocks from power-up | at most 10 | 3.4684 | mV | tt | 2.725 | 3.4684 | met on the schematic |
| main amplifier's output common mode against 0.9 V after 23 clocks, worst mismatch sample | at most 20 | 5.6369 | mV | tt sample 5 | 0.39105 | 5.6369 | met on the schematic |
| auxiliary amplifier's output common mode against 0.9 V after 23 clocks, worst mismatch sample | at most 20 | 14.018 | mV | tt sample 1 | 0.26856 | 14.018 | met on the schematic |
| main amplifier's differential output at the end of a sample phase that follows the full-scale residue before it | at most 0.05 | 0.0040293 | % | ss_hot | 0.00029759 | 0.0040293 | met on the schematic |
| smallest gain change between adjacent trim codes, from the coupling network alone | at least 0.025 | 0.052109 | % | ff_hot | 0.052109 | 0.065344 | met on the schematic |
<!-- results end -->

## Model against transistors

The real-number model (`model/residue_model.sv`, described in `doc/model.rst`) takes its parameters at each
corner from block runs that the model bench makes at that corner: the coupling network at all 32 codes
(in conversion and with the calibration's half-weight unit), both differential loop gains and unity-gain
frequencies from .ac, the noise estimate, the calibration comparator's offset as the signal path drives it
and its noise, the two sub-ADC thresholds, and a short transient of the whole stage at fixed trim codes that gives the adder factor k and
the hold step. The comparator noise adds the sampled kT/C of its summing nodes to a .noise run of its
preamplifier in cycle B, weighed for a store in cycle A and a compare one clock later, and both are
estimates. Each sub-ADC threshold is found by a search of its comparator's input in two clocked strobes. The same transient gives
the transistors' gain error at codes 0, 16 and 31 without calibration. Code 16 is the untrimmed stage, and
the model's figure beside it is the product-of-errors prediction.

<!-- model start: written by scripts/doc_tables.py -->
From the model bench of the clean-clone run of 19c227e (both amplifiers extracted). Gain errors are signed, without calibration; the transistor figures come from the fixed-code stage run and the model figures from the equations with that corner's parameters. The sub-ADC thresholds come from a search of each comparator's input, the comparator offset from the comparator bench driven by the signal path, and the comparator noise per decision, referred to the residue span, is an estimate from the kT/C of its summing nodes and a .noise run of its preamplifier. The model's code is that of one noisy calibration (seed 1) in the model, and the SNDR that of a 4096-sample sine at that code.

| Corner | Untrimmed, transistors (%) | Predicted, model (%) | Code 0, transistors (%) | Code 0, model (%) | Code 31, transistors (%) | Code 31, model (%) | k | Sub-ADC low (mV) | Sub-ADC high (mV) | Comparator noise (mV) | Main loop (dB) | Aux loop (dB) | Model's code | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.0040 | -0.0125 | +0.9671 | +0.9502 | -0.8985 | -0.9153 | 0.0326 | -206.8 | +206.4 | 0.82 | 61.3 | 45.7 | 16 | 60.82 |
| ss_cold | -0.0095 | -0.0123 | +1.0403 | +1.0504 | -1.0181 | -1.0111 | 0.0212 | -203.7 | +204.1 | 0.65 | 65.7 | 47.2 | 16 | 61.07 |
| ss_hot | +0.0010 | -0.0126 | +1.0678 | +1.0546 | -1.0016 | -1.0141 | 0.0275 | -206.8 | +206.8 | 0.88 | 58.7 | 43.7 | 16 | 60.83 |
| ff_hot | +0.0070 | +0.0045 | +0.8620 | +0.8602 | -0.7946 | -0.7978 | 0.0391 | -210.0 | +210.4 | 1.02 | 44.7 | 42.8 | 16 | 60.62 |

Agreement at tt, the largest difference over codes 0, 16 and 31: 0.0169 pp.
<!-- model end -->

## Records from the model

These runs are too long for CI, so they use the model with each corner's parameters (`make records`). Each
corner runs the start-up calibration with `cal_ctrl` and the estimated noise over 1000 seeds, a 65,536-sample
coherent sine near Nyquist (-0.5 dBFS), and a full-scale ramp with 256 samples in every code at the code
that most seeds latched. The gain error limit is 0.15 % (stretch 0.05 %) and the SNDR stretch is 58 dB.

<!-- records start: written by scripts/doc_tables.py -->
From `make records RUN=...` on the parameters that the model bench wrote in the clean-clone run of 19c227e (model, 1000 seeds a corner, noise on). Gain errors are signed means and their spread over the seeds, the worst is the largest magnitude, and DNL and INL are the largest magnitudes from the ramp.

| Corner | Seeds | Latched codes (seeds) | Nearest code | Mean gain error (%) | Sigma (%) | Worst (%) | Seeds over 0.15 % | Seeds over 0.05 % | SNDR (dB) | SFDR (dB) | DNL (LSB) | INL (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 14 (5), 15 (348), 16 (597), 17 (50) | 16 | 0.0060 | 0.0342 | 0.1078 | 0 | 55 | 60.81 | 86.1 | 0.074 | 0.080 |
| ss_cold | 1000 | 15 (223), 16 (758), 17 (19) | 16 | 0.0012 | 0.0297 | 0.0787 | 0 | 242 | 61.08 | 85.2 | 0.082 | 0.063 |
| ss_hot | 1000 | 14 (3), 15 (317), 16 (631), 17 (49) | 16 | 0.0057 | 0.0368 | 0.1209 | 0 | 369 | 60.82 | 85.9 | 0.074 | 0.080 |
| ff_hot | 1000 | 13 (2), 14 (18), 15 (349), 16 (512), 17 (117), 18 (2) | 16 | 0.0189 | 0.0375 | 0.1648 | 2 | 371 | 60.57 | 87.3 | 0.078 | 0.070 |
<!-- records end -->

At tt, ss_cold and ss_hot no seed ends above the gain error limit of 0.15 % (0.121 % at worst, ss_hot). At
ff_hot 2 of the 1000 seeds latch code 13, three steps from the nearest, and end at 0.165 %, which stands in
`signoff/pending`. In the run of 52c3039 no seed ended above it, so the corner sits at the edge of the noise
tail. With 16 tracking comparisons instead of 8 (51 clocks of calibration), the same parameters gave no seed
above 0.15 % and 0.111 % at worst (model, 1000 seeds). The stretch goal of 0.05 % is missed in 55 (tt) to 371
(ff_hot) of the 1000 seeds, because one trim step (0.052 % at ff_hot to 0.065 % at ss_cold) is about the
stretch goal itself, and the comparator noise (0.65 to 1.02 mV per decision) moves the latched code from the
nearest one in a quarter to almost half of the seeds. The model's noisy calibrations centre on code 16 at every corner, as the transistor
stage does.

## Curves

The plots are made by `scripts/datasheet_plots.py` (`make datasheet-plots`) from the sign-off run and the
model records named below.

The sign-off run is the clean-clone run of 19c227e (`.ci/run`), and the model records were made by `make records` from its
model bench. Every transistor curve is at the four corners with both amplifiers extracted from their layouts
and the other blocks as schematics.

![Residue transfer](residue_transfer.png)

Held residue over the stage bench's input staircase after calibration, against the ideal 2 vin - d vref, and
each level's error in 10-bit LSB at the input with the mean offset removed. The worst level is 0.029 LSB at
tt and 0.026 LSB at ss_cold (stage bench, the clean-clone run of 19c227e).

![Settling](settling.png)

Residue through the 45 ns amplify phase after a full-scale step of either sign, and its error against the
residue settled in the long amplify phases of the same run (settling bench, the clean-clone run of 19c227e).

![Loop gains](loop_gains.png)

Magnitude and phase of the main and auxiliary differential loop gains in the amplify phase (loop bench,
the clean-clone run of 19c227e).

![Noise density](noise_density.png)

Noise density of the residue across the adder capacitors in the amplify phase, and referred to the input by
the stage gain of 2. This is an estimate from .noise, because ngspice has no periodic noise analysis, and the
sampled kT/C is not in it (noise bench, the clean-clone run of 19c227e).

![Calibration](calibration.png)

Trim code and done against clocks after reset release, through calibration and the staircase that follows.
Calibration ends at code 16 at every corner, and done rises 35 clocks after reset release (stage bench,
the clean-clone run of 19c227e).

![Spectrum](spectrum.png)

Output spectrum of the pipeline in dBFS for a coherent sine of 32,635 cycles in 65,536 samples at 10 MS/s
(4.98 MHz, -0.5 dBFS), with the stage's estimated noise, at the code that most seeds latched. This comes from
the model (`make records`, parameters from the clean-clone run of 19c227e).

![Main amplifier layout](ota_main_layout.png) ![Auxiliary amplifier layout](ota_aux_layout.png)

The drawn cells, ota_main and ota_aux with their switched-capacitor CMFB, from `make plots`.

## Calibration logic

`cal_ctrl` is synthesizable SystemVerilog. It runs inside the ngspice transient through `d_cosim`, has a
self-checking testbench around the model's comparator path (`tb/cal_ctrl_tb.sv`, every best code from 0 to 31
and between codes, both trim ends, comparator offset and noise, reset in the middle of a search) and a reset
test in Icarus, and goes through the kit's stock OpenROAD flow on sky130hd at its 10 MHz clock with the slow
and fast corners and a 5 % derate. The figures are in the performance table.

## Limitations

- The noise figure is an estimate. ngspice devices are silent in a transient, so calibration under noise is
  shown only by the model records.
- The model's capacitor ratios are the nominal ones of equal units. Its sub-ADC thresholds are found with
  the input held through the strobe, at the corners without mismatch, and its comparator noise is an
  estimate from .noise like the stage's.
- Rows and parts that are not met or not built are listed in `signoff/pending`.
