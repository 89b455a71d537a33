# gopen-residue

gopen-residue is the first stage of a 10-bit, 10 MS/s pipeline ADC on SKY130 at 1.8 V: a 1.5-bit MDAC with a
gain of two that calibrates its own gain after reset. It uses gain-mismatch-insensitive parallel opamp gain
enhancement. A two-stage main amplifier produces the residue with its finite-gain error, an auxiliary telescopic
amplifier senses that error through a coupling capacitor Cc into its virtual ground, and a series adder capacitor
CA sums the two outputs, so the residue error is the product of the two loops' errors and the gains need not match.
A 5-bit trim of Cc removes what is left, and calibration logic finds the code after reset with a comparator that
weighs the residue span at plus and minus full scale against 2 vref.

Everything is transistor-level SPICE on the kit's devices (`ip/`), the calibration logic is synthesizable
SystemVerilog (`rtl/`) that runs inside the ngspice transient through `d_cosim`, and every bench is a plain
ngspice deck (`benches/`). The core, both amplifiers with their switched-capacitor CMFB, is drawn by a
`klayout.db` script (`layout/`) and simulated back in the stage as extracted by `signoff`. The logic also
has a self-checking Icarus testbench (`tb/`) against the model's calibration path (`model/`), and goes
through the kit's stock OpenROAD flow (`flow/`). A real-number SystemVerilog model of the stage (`model/`),
parameterised at each corner from block runs, drives a 10-bit pipeline with ideal later stages for the
records that are too long for a transistor run. The datasheet is `doc/datasheet.md`.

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

The networks, both amplifiers with their routing estimates, Cc with its trim and the adder form one
subcircuit, `signal_path`, which the stage and every bench that needs the network instantiate. Its amplifier
output pins are separate ports, which the stage joins and the loop bench opens with its probes.

## Results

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

## Commands

| What | Command |
| --- | --- |
| Tests: build, script tests, the whole sign-off, the pending list | `make check` |
| Drawn cells, `build/gds/ota_main.gds` and `build/gds/ota_aux.gds` | `make layout` |
| PNG views of the drawn cells in `doc/` | `make plots` |
| Calibration logic bench and reset test in Icarus | `make logic` |
| `cal_ctrl` through the stock OpenROAD flow (sky130hd), in `build/flow` | `make flow` |
| Model bench at one corner (block runs, fixed-code stage run, model in Icarus) | `make model CORNER=tt` |
| Model records at every corner from a finished sign-off run: 1000 noisy calibrations, long spectrum, ramp, into `build/records` | `make records RUN=build/signoff/residue/spec` |
| Datasheet plots in `doc/` from a finished sign-off run and the records | `make datasheet-plots` |
| Tables of a finished run into README.md and the datasheet | `python3 scripts/doc_tables.py` (see its usage) |
| Stage bench at one corner, with its figures | `make stage CORNER=tt` |
| Block benches at seven crossed corners, outside CI, into `doc/crossed_corners.rst` | `make crossed` |
| Analysis CPU time per bench of a finished sign-off run | `python3 scripts/bench_cpu.py build/signoff/*/spec` |

`make check` is what `.ci/run` calls. It builds the logic for the co-simulation (`build/rtl/cal_ctrl.vvp`), the
generated trim netlist and the drawn cells, runs the measurement scripts' tests with pytest, runs `signoff run`
on every configuration in `signoff/` (the stage in `residue.toml`, and each drawn amplifier with DRC, LVS,
extraction and its own loop in `ota_main.toml` and `ota_aux.toml`), and prints `signoff/pending`.

## Simulation time

`.ci/run` on a clean clone of commit 19c227e, with an empty HOME and nothing else running, timed with its
children by `/usr/bin/time -v` (`env -i PATH=$PATH PDK_ROOT=/opt/pdk HOME=$(mktemp -d) CI=true /usr/bin/time -v
bash .ci/run`), took 328 CPU minutes (19,538 s user and 140 s system) and 47 minutes of wall time on this
8-core machine, against 635 and 97 minutes for 52c3039. CI must stay under 150 CPU minutes to finish well
inside two hours on a 2-core machine, where this run would take about 165 minutes, so the limit is not met
and stands in `signoff/pending` (`ci_cpu`). The stage bench takes 145 of them in twelve runs (four corners
and eight mismatch samples, fixed by the rows), the PSRR bench 57 and the comparator bench 51. The planted
faults took 181 s of wall time on top (1,092 s before). What each change saved, measured on its own at tt,
is in `doc/design_review.rst` (row 27) and `doc/design_notes.rst` (Cutting what is simulated). The same work
varies from run to run and from machine to machine by up to a tenth.

Analysis CPU time per bench in the run of 19c227e, from `python3 scripts/bench_cpu.py build/signoff/*/spec`
run in the clone (the time that ngspice reports for its analyses, without reading the netlist; the runs of
the planted faults are not in it, and a command bench is timed by the ngspice runs that it starts):

| Bench | Runs | Analysis CPU (min) |
|---|---|---|
| residue/stage | 12 | 144.8 |
| residue/psrr | 16 | 57.2 |
| residue/calcomp | 20 | 51.2 |
| residue/settling | 4 | 17.5 |
| residue/loops | 4 | 4.5 |
| residue/subadc_check | 4 | 3.8 |
| ota_main/loops | 4 | 3.0 |
| residue/noise | 4 | 1.8 |
| ota_aux/loops | 4 | 1.5 |
| residue/clock_phases | 4 | 1.2 |
| residue/replica | 4 | 0.9 |
| residue/small_switches | 4 | 0.4 |
| residue/switch | 4 | 0.0 |
| all decks | 88 | 287.9 |
| residue/model | 4 | 22.5 (the ngspice runs that the command started) |
| residue/flow | 1 | not timed (command bench) |
| residue/logic | 1 | not timed (command bench) |
| residue/trim | 4 | not timed (command bench) |
| all ngspice runs | 92 | 310.4 |

The model bench runs the comparator deck, the coupling network, loops, noise, the sub-ADC threshold search
and the fixed-code stage runs at every corner. The trim bench runs the coupling network alone, so that the
planted fault in the trim array reruns only that. The stage runs at `xtrtol = 3`, which took a third fewer
time points than the default in a run at tt on the extracted cells, with residues within 9.2 uV of a
reltol = 1e-4 run (dev runs, recorded in `doc/design_notes.rst`). `xtrtol = 7` and the trapezoidal rule
moved comparator decisions and are not used.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with
ngspice 45 with `d_cosim`, Icarus Verilog 13, Magic and Netgen, KLayout with the `klayout` Python module
(`$PYTHON_EXE`, by default `/opt/eda/bin/python3`), Yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (by default `/opt/orfs/flow`), and the sky130A kit under `$PDK_ROOT` (by default `/opt/pdk`). The
layout script takes its devices from the kit's own Magic generator. `signoff run` prints one verdict
on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `ip/` | one subcircuit a file; `residue_stage`, `signal_path`, `subadc` and `calcomp` are levels that benches include |
| `layout/` | the `klayout.db` scripts that draw both amplifiers, the device and routing helpers they share, and the PNG script |
| `rtl/` | `cal_ctrl` and its single-vector wrapper for `d_cosim` |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `cal_ctrl`, its script and report reader |
| `model/` | the real-number model of the stage, its parameter reader, the pipeline, and the calibration path that the logic bench uses |
| `tb/` | the self-checking bench of `cal_ctrl`, its reset test, and the model's gain, calibration, sine and ramp benches, in Icarus |
| `benches/` | ngspice decks, the Python scripts that measure their waveforms, and the model and logic bench commands |
| `signoff/` | the configurations, the copy of the locked limits, and the pending list |
| `corners/` | the crossed-corner configuration, run by `make crossed` outside CI |
| `scripts/` | the generator of `ip/trim_coupling.sp`, the model runner and records, the spectrum and linearity measurements, the datasheet plots and tables, the crossed-corner table, the CPU summary |
| `tests/` | tests of the measurement scripts with their inputs (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `doc/` | datasheet and its plots, the model's description, design review, design notes, crossed corners |
