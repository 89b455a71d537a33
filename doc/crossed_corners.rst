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

Every row holds the limit that the specification or ``signoff/residue.toml`` sets for the same figure. The
rows with the prefix ``block_`` judge the phase margins on each amplifier's own testbench, where the
common-mode loop is printed for the amplify and the sample phase apart. The ``loops`` testbench gives the
stage rows, with the lower of the two common-mode margins. Mismatch is judged at tt in the sign-off
configuration, so every figure here is a nominal one. The clock generator and the bias have no testbench of
their own, and ``settling`` stands for both because it runs the whole signal path from ``clk``.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Block
     - Rows
   * - ``switch``
     - switch_tg
     - switch_resistance
   * - ``ota_main_loop``
     - ota_main
     - block_pm_main, block_pm_cm_main, block_pm_cm_main_p1
   * - ``ota_aux_loop``
     - ota_aux
     - block_pm_aux, block_pm_cm_aux, block_pm_cm_aux_p1
   * - ``loops``
     - both amplifiers with their stage networks
     - pm_main, pm_aux, pm_cm_main, pm_cm_aux
   * - ``noise``
     - signal path in the amplify phase (an estimate from .noise plus sampled kT/C)
     - noise
   * - ``ota_main_reset``
     - ota_main with its sample-phase short
     - main_memory
   * - ``ota_main_cm``, ``ota_aux_cm``
     - each amplifier's switched-capacitor CMFB, clocked from power-up
     - main_common_mode, aux_common_mode
   * - ``subadc_check``
     - subadc
     - subadc_function
   * - ``calcomp``
     - calcomp
     - cal_offset
   * - ``settling``
     - whole signal path with clockgen and bias
     - settling

The whole stage bench (``stage``) is left out because one run costs more than ten CPU minutes.

Running
-------

``make crossed`` runs ``signoff run corners/crossed.toml -j 2``, so at most two ngspice processes run at a
time, and writes ``build/signoff/crossed/``. It then calls ``scripts/crossed_table.py``, which reads
``spec/values.csv`` of that run and rewrites the results below, with the commit and the CPU time of the run.
The testbenches read the circuits from the working tree, so the results say when ``ip/`` or ``benches/``
had local changes. A value that misses its limit is printed in bold, and a run that left no value counts as
a miss. The target exits non-zero when any row misses.

Simulation time
---------------

The run below took 133 CPU minutes (71 minutes of wall time), more than twice our aim of one CPU hour. Two
testbenches account for most of it.

.. list-table::
   :header-rows: 1

   * - Testbench
     - CPU minutes, seven corners
     - Longest corner (minutes)
   * - ``settling``
     - 51
     - 8.6 (ff_cold_highv)
   * - ``ota_main_loop``
     - 44
     - 9.4 (sf_cold)
   * - ``calcomp``
     - 21
     - 3.1
   * - ``subadc_check``
     - 7.6
     - 1.2
   * - the other seven
     - 11
     - 0.7

Nearly all of the time in ``ota_main_loop`` goes into the DC sweep of the input offset that finds the
open-loop gain at the swing limits. The sweep has 3001 points, and ngspice falls back to gmin stepping at
about 2600 to 2960 of them at every corner. In this run its phase margins equal those of ``loops``, which takes seconds.
A coarser sweep, or leaving ``ota_main_loop`` out, would bring the run to about 90 CPU minutes.

Results
-------

.. crossed results start: written by scripts/crossed_table.py

From ``signoff run corners/crossed.toml -j 2`` on commit 9cc8d30, 133 CPU minutes with two simulations at a time. Every figure comes from the schematic netlist.

===================  ======  ============  =============  ==================  =========  =========  ============  ============  =============  ============================
Row                  Unit    Limit         ss_cold_lowrc  ff_hot_lowv_highrc  sf_cold    fs_cold    sf_hot_highv  fs_hot_highv  ff_cold_highv  Worst
===================  ======  ============  =============  ==================  =========  =========  ============  ============  =============  ============================
switch_resistance    ohm     at most 1000  844.1          341.4               696.5      401.9      293.7         245.4         192.3          844.1 (ss_cold_lowrc)
block_pm_main        deg     at least 55   83.81          86.54               91.36      85.35      87.36         82.04         92.68          82.04 (fs_hot_highv)
block_pm_cm_main     deg     at least 55   104            132.5               115.9      118.8      119           130.6         127            104 (ss_cold_lowrc)
block_pm_cm_main_p1  deg     at least 55   124.5          134.1               134.1      150.9      157.7         130.2         119.1          119.1 (ff_cold_highv)
block_pm_aux         deg     at least 55   96.55          94.24               97.65      95.57      92.69         92.56         92.93          92.56 (fs_hot_highv)
block_pm_cm_aux      deg     at least 55   95.54          92.48               94.31      94.32      90.49         92.03         90.62          90.49 (sf_hot_highv)
block_pm_cm_aux_p1   deg     at least 55   68.08          67.23               65.45      66.07      65.94         65.04         63.17          63.17 (ff_cold_highv)
pm_main              deg     at least 55   83.81          86.54               91.36      85.35      87.36         82.04         92.68          82.04 (fs_hot_highv)
pm_aux               deg     at least 55   96.55          94.24               97.65      95.57      92.69         92.56         92.93          92.56 (fs_hot_highv)
pm_cm_main           deg     at least 55   104            132.5               115.9      118.8      119           130.2         119.1          104 (ss_cold_lowrc)
pm_cm_aux            deg     at least 55   68.08          67.23               65.45      66.07      65.94         65.04         63.17          63.17 (ff_cold_highv)
noise                uV rms  at most 250   220.3          227                 209        194.1      237.6         235.1         187.3          237.6 (sf_hot_highv)
main_memory          %       at most 0.05  0.0006087      3.514e-05           1.532e-05  8.849e-08  4.857e-09     1.579e-09     2.609e-12      0.0006087 (ss_cold_lowrc)
main_common_mode     mV      at most 10    1.239          6.222               0.5231     5.161      7.152         1.095         3.36           7.152 (sf_hot_highv)
aux_common_mode      mV      at most 10    6.623          8.067               0.9888     2.507      3.64          4.183         6.391          8.067 (ff_hot_lowv_highrc)
subadc_function      codes   at most 0     0              0                   0          0          0             0             0              0 (ss_cold_lowrc)
cal_offset           mV      at most 0.5   0.03296        0.05005             0.02319    0.01831    0.04761       0.04028       0.03296        0.05005 (ff_hot_lowv_highrc)
settling             %       at most 0.05  0.001484       0.0006218           0.002614   0.0003767  0.00033       0.0003011     0.001668       0.002614 (sf_cold)
===================  ======  ============  =============  ==================  =========  =========  ============  ============  =============  ============================

Every row is met at every crossed corner.

.. crossed results end
