Crossed corners
===============

The stage is signed off in ``signoff/residue.toml`` at tt, ss_cold, ss_hot and ff_hot, where process, supply
and temperature move together. A block can still fail where they are crossed. For example, a skewed process
(sf or fs) weakens one half of every transmission gate and unbalances the comparators' latches, and the fast
process on the low supply with high resistors and capacitors pairs the fastest devices with the largest
passives, which shifts the amplifiers' compensation. We therefore run each block's shortest testbench once at the seven crossed corners below, which lie
inside the specified supply (1.62 to 1.98 V) and temperature (-40 to 85 C) ranges. These runs are not part of
CI, and their results are recorded here, misses included.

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
A value that misses its limit is printed in bold, and a run that left no value counts as a miss.
The target exits non-zero when any row misses.

Results
-------

.. crossed results start: written by scripts/crossed_table.py

.. crossed results end
