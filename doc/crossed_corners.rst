Crossed corners
===============

The stage is signed off in ``signoff/residue.toml`` at tt, ss_cold, ss_hot and ff_hot, where process, supply
and temperature move together. A block can still fail where they are crossed. For example, a skewed process
(sf or fs) weakens one half of every transmission gate and unbalances the comparators' latches, and the fast
process on the low supply with high resistors and capacitors pairs the fastest devices with the largest
passives, which shifts the amplifiers' compensation. We therefore run each block's shortest testbench once
at the seven crossed corners below, which lie inside the specified supply (1.62 to 1.98 V) and temperature
(-40 to 85 C) ranges. These runs are not part of CI, and their results are recorded here, misses included.

Corners
-------

``vdd_logic`` equals ``vdd`` at every corner. Resistors and capacitors are typical where the table says so,
and otherwise both low or both high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_lowrc
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_lowv_highrc
     - ff
     - 1.62
     - 85
     - high
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical
   * - sf_hot_highv
     - sf
     - 1.98
     - 85
     - typical
   * - fs_hot_highv
     - fs
     - 1.98
     - 85
     - typical
   * - ff_cold_highv
     - ff
     - 1.98
     - -40
     - typical

Benches and rows
----------------

Every row holds the limit that the specification or ``signoff/residue.toml`` sets for the same figure.
Mismatch is judged at tt in the sign-off configuration, so every figure here is a nominal one. Both
amplifiers are simulated as extracted from their layouts, as in the sign-off. The clock generator and the
bias have no testbench of their own, and ``settling`` stands for both because it runs the whole stage from
``clk``.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Block
     - Rows
   * - ``switch``
     - switch_tg
     - switch_resistance
   * - ``small_switches``
     - the small switches, each on its own node's capacitance
     - short_settling, select_settling, trim_select_settling, adder_switch_settling
   * - ``loops``
     - both amplifiers in the signal path
     - pm_main, pm_aux, pm_cm_main, pm_cm_aux
   * - ``replica``
     - the replica loops inside both amplifiers
     - pm_servo_main, pm_replica_aux
   * - ``noise``
     - signal path in the amplify phase (an estimate from .noise plus sampled kT/C)
     - noise
   * - ``common_mode``
     - signal path clocked from power-up
     - main_common_mode, aux_common_mode, main_memory
   * - ``subadc_check``
     - subadc
     - subadc_function
   * - ``calcomp``
     - calcomp driven by the signal path through calibration comparisons
     - cal_offset
   * - ``settling``
     - whole stage with clockgen and bias
     - settling

The whole stage bench (``stage``) is left out because one run costs more than ten CPU minutes.

Running
-------

``make crossed`` runs ``signoff run corners/crossed.toml -j 2``, so at most two ngspice processes run at a
time (``CROSSED_JOBS`` sets another count), and writes ``build/signoff/crossed/``. It then calls ``scripts/crossed_table.py``, which reads
``spec/values.csv`` of that run and rewrites the results below, with the commit and the CPU time of the run.
The testbenches read the circuits from the working tree, so the results say when ``ip/`` or ``benches/``
had local changes. A value that misses its limit is printed in bold, and a run that left no value counts as
a miss. The target exits non-zero when any row misses.

Earlier run
-----------

The first cut (commit 9cc8d30, schematic only) ran the same corners with the benches it had then, in
133 CPU minutes, and met every row. Its tightest figures were the noise estimate at sf_hot_highv (237.6 uV,
before the estimate stopped counting the adder's kT/C twice), the auxiliary common mode at
ff_hot_lowv_highrc (8.1 mV) and the auxiliary common-mode loop in the sample phase at ff_cold_highv
(63.2 degrees). Most of its time went into a 3001-point DC sweep of a block bench that has since been
replaced by ``loops``.

An earlier run of these circuits (20 ohm references in the comparator bench, 128 CPU minutes with two
simulations at a time) met every row that it measured, with cal_offset at 0.277 mV at worst
(fs_hot_highv), but left the three trim rows without a value. The model bench had grown loops, noise,
comparator and whole-stage runs, while this configuration still gave it the coupling network alone, so its
loop run found no amplifier and failed at every corner. The model bench now runs here with
``--trim-only``, which stops after the coupling network.

In the run below every row is met, and the comparator is the tightest block. Its offset, driven by the
signal path with the references behind 35 ohm and searched from an 8 mV first step over nine two-clock
comparisons, reaches 0.40 mV at fs_hot_highv and 0.29 mV at sf_hot_highv, against 0.5 mV: the skewed
corners at high temperature and high supply are where it comes nearest its limit. The run of 29d33b2, with
the three-clock comparison, the first clock generator and the narrower fingers, gave the same 0.40 mV at
fs_hot_highv, and its auxiliary common mode reached 8.8 mV (ff_cold_highv), against 5.0 mV now.

Results
-------

.. crossed results start: written by scripts/crossed_table.py

From ``signoff run corners/crossed.toml -j 7`` on commit 219975f, 91 CPU minutes with at most 7 simulations at a time. Figures come from these netlists: configured, schematic.

=====================  ======  ==============  =============  ==================  =========  =========  ============  ============  =============  ============================
Row                    Unit    Limit           ss_cold_lowrc  ff_hot_lowv_highrc  sf_cold    fs_cold    sf_hot_highv  fs_hot_highv  ff_cold_highv  Worst
=====================  ======  ==============  =============  ==================  =========  =========  ============  ============  =============  ============================
trim_step_min          %       at least 0.025  0.05182        0.06534             0.0585     0.0585     0.0585        0.0585        0.0585         0.05182 (ss_cold_lowrc)
trim_step_max          %       at most 0.075   0.0524         0.06556             0.05875    0.05875    0.05875       0.05875       0.05875        0.06556 (ff_hot_lowv_highrc)
trim_range             %       at least 1.5    1.616          2.029               1.817      1.817      1.817         1.817         1.818          1.616 (ss_cold_lowrc)
switch_resistance      ohm     at most 1000    844.1          341.4               696.5      401.9      293.7         245.4         192.3          844.1 (ss_cold_lowrc)
short_settling         ns      at most 25      6.953          3.529               6.75       3.717      2.032         1.884         1.26           6.953 (ss_cold_lowrc)
select_settling        ns      at most 25      2.075          2.448               2.476      1.736      2.601         2.188         1.733          2.601 (sf_hot_highv)
trim_select_settling   ns      at most 25      3.117          4.014               3.895      2.731      4.084         3.438         2.725          4.084 (sf_hot_highv)
adder_switch_settling  ns      at most 25      7.484          5.706               9.663      4.719      3.45          3.164         2.183          9.663 (sf_cold)
pm_main                deg     at least 55     82.33          84.51               90.02      82.91      85.77         79.55         89.72          79.55 (fs_hot_highv)
pm_aux                 deg     at least 55     102.1          94.87               103.7      97.63      91.3          90.1          90             90 (ff_cold_highv)
pm_cm_main             deg     at least 55     99.61          131.7               114.6      115.9      117.2         142.4         126.3          99.61 (ss_cold_lowrc)
pm_cm_aux              deg     at least 55     73.46          69.38               71.14      70.74      67.94         67.32         67.41          67.32 (fs_hot_highv)
pm_servo_main          deg     at least 55     91.4           90.76               90.81      90.86      90.83         90.77         90.44          90.44 (ff_cold_highv)
pm_replica_aux         deg     at least 55     82.21          79.3                81.86      80.53      80.43         78.25         78.55          78.25 (fs_hot_highv)
noise                  uV rms  at most 250     156.7          182.5               149.7      151.9      200.3         200           162.3          200.3 (sf_hot_highv)
main_common_mode       mV      at most 10      3.35           5.387               1.734      6.057      4.984         0.4542        2.961          6.057 (fs_cold)
aux_common_mode        mV      at most 10      2.362          3.719               3.484      3.477      5.001         4.469         4.989          5.001 (sf_hot_highv)
main_memory            %       at most 0.05    0.002529       0.0005222           5.673e-05  2.638e-05  3.067e-06     3.816e-05     1.77e-07       0.002529 (ss_cold_lowrc)
subadc_function        codes   at most 0       0              0                   0          0          0             0             0              0 (ss_cold_lowrc)
cal_offset             mV      at most 0.5     0.09842        0.1723              0.05751    0.08238    0.2881        0.397         0.1059         0.397 (fs_hot_highv)
settling               %       at most 0.05    0.0004142      0.0002255           0.0004188  0.0006613  0.00011       0.0005961     0.0009499      0.0009499 (ff_cold_highv)
=====================  ======  ==============  =============  ==================  =========  =========  ============  ============  =============  ============================

Every row is met at every crossed corner.

.. crossed results end
