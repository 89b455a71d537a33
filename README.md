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
ngspice deck (`benches/`).

## Block diagram

```
            +------------------ clockgen: p1 p1e p2 p2e from clk ------------------+
            |                                                                       |
 inp/inn -->+--[input select]--+--Cs1/Cf1--> ota_main ----+--- outm ---+---CA (crossed)--+--> resmp/resmn
 refp/refn -+                  |                          |            |                 |    resap/resan
            |                  |       trim_coupling (Cc) +            +-> calcomp --> cmp
            |                  +--Cs2/Cf2--> ota_aux  <---+                 ^
            |                                    +------------ outa --------+--CA-----+
            +--> subadc (two StrongARM at +-vref/4) --> dhi/dlo, DAC switch controls
 clk, cal, plus, az_en, strobe_en, trim[4:0] --> logic buffers (vdd_logic) --> p1 latches
 iref 10 uA --> bias --> ota_main, ota_aux, calcomp
```

## Results

<!-- results start: written by scripts/readme_table.py -->
No sign-off run is recorded yet.
<!-- results end -->

## Commands

| What | Command |
| --- | --- |
| Stage bench at one corner, with its figures | `make stage CORNER=tt` |
| Tests: build, script tests, the whole sign-off, the pending list | `make check` |

`make check` is what `.ci/run` calls. It builds the logic for the co-simulation (`build/rtl/cal_ctrl.vvp`) and the
generated trim netlist, runs the measurement scripts' tests with pytest, runs `signoff run` on every configuration
in `signoff/`, and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with
ngspice 45 with `d_cosim`, Icarus Verilog 13 and the sky130A kit under `$PDK_ROOT`. `signoff run` prints one verdict
on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `ip/` | one subcircuit a file; `residue_stage`, `subadc` and `calcomp` are levels that benches include |
| `rtl/` | `cal_ctrl` and its single-vector wrapper for `d_cosim` |
| `benches/` | ngspice decks and the Python scripts that measure their waveforms |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `scripts/` | the generator of `ip/trim_coupling.sp` |
| `tests/` | tests of the measurement scripts |
| `doc/` | design review, design notes |
