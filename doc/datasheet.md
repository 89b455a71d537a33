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
corner. The next stage reads the residue across CA between the falls of p2e and p2.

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
| resmp, resmn, resap, resan | output | adder plates, main and auxiliary side; the residue is (resap - resmn) - (resan - resmp) |

The calibration controller `cal_ctrl` (`rtl/cal_ctrl.sv`) drives the calibration pins. It waits for the
common-mode loops for 8 clocks, binary-searches the trim code from code 16 with one bit every three clocks
(cycle A stores minus full scale, cycle B compares plus full scale, the third clock strobes the latch), and
then makes eight tracking comparisons that step the code up or down by one. The rounded mean of the tracked
codes is latched, and done rises 47 clocks after reset release.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Sample rate | 10 MS/s, 50 % duty |
| Input | 100 ohm differential source, 200 ps edges |
| Load | 0.5 pF per side (CA, the next stage's sampling capacitors) |
| Corners signed off | tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V), ss_hot (85 C, 1.62 V), ff_hot (85 C, 1.98 V), and mismatch samples at tt |

## Performance

Each row below holds at every corner, with its worst figure and where it was found. Both amplifiers with
their CMFB are simulated as extracted from their layouts in every bench that holds them. Sign-off names such
a row "on the schematic" because the bench also holds blocks that stay schematic (switches, capacitor
arrays, comparators, clock generator). The noise row is an estimate from .noise plus sampled kT/C, because
ngspice has no periodic noise analysis. The model rows come from the model bench.

<!-- results start: written by scripts/doc_tables.py -->
<!-- results end -->

## Model against transistors

The real-number model (`model/residue_model.sv`, described in `doc/model.rst`) takes its parameters at each
corner from block runs that the model bench makes at that corner: the coupling network at all 32 codes
(in conversion and with the calibration's half-weight unit), both differential loop gains and unity-gain
frequencies from .ac, the noise estimate, the calibration comparator's offset, and a short transient of the
whole stage at fixed trim codes that gives the adder factor k and the hold step. The same transient gives
the transistors' gain error at codes 0, 16 and 31 without calibration. Code 16 is the untrimmed stage, and
the model's figure beside it is the product-of-errors prediction.

<!-- model start: written by scripts/doc_tables.py -->
<!-- model end -->

## Records from the model

These runs are too long for CI, so they use the model with each corner's parameters (`make records`). Each
corner runs the start-up calibration with `cal_ctrl` and the estimated noise over 1000 seeds, a 65,536-sample
coherent sine near Nyquist (-0.5 dBFS), and a full-scale ramp with 256 samples in every code at the code
that most seeds latched. The gain error limit is 0.15 % (stretch 0.05 %) and the SNDR stretch is 58 dB.

<!-- records start: written by scripts/doc_tables.py -->
<!-- records end -->

## Curves

The plots are made by `scripts/datasheet_plots.py` (`make datasheet-plots`) from the sign-off run and the
model records named below.

<!-- curves start -->
<!-- curves end -->

## Calibration logic

`cal_ctrl` is synthesizable SystemVerilog. It runs inside the ngspice transient through `d_cosim`, has a
self-checking testbench around the model's comparator path (`tb/cal_ctrl_tb.sv`, every best code from 0 to 31
and between codes, both trim ends, comparator offset and noise, reset in the middle of a search) and a reset
test in Icarus, and goes through the kit's stock OpenROAD flow on sky130hd at its 10 MHz clock with the slow
and fast corners and a 5 % derate. The figures are in the performance table.

## Limitations

- The noise figure is an estimate. ngspice devices are silent in a transient, so calibration under noise is
  shown only by the model records.
- The model's sub-ADC thresholds are the ladder's nominal +-vref/4 without comparator offsets, and its
  capacitor ratios are the nominal ones of equal units. The comparator noise in the model is the sampled kT/C
  of its summing nodes only, without the preamplifier's own noise.
- Rows and parts that are not met or not built are listed in `signoff/pending`.
