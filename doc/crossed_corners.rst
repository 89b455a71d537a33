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
     - calcomp
     - cal_offset
   * - ``settling``
     - whole stage with clockgen and bias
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

Earlier run
-----------

The first cut (commit 9cc8d30, schematic only) ran the same corners with the benches it had then, in
133 CPU minutes, and met every row. Its tightest figures were the noise estimate at sf_hot_highv (237.6 uV,
before the estimate stopped counting the adder's kT/C twice), the auxiliary common mode at
ff_hot_lowv_highrc (8.1 mV) and the auxiliary common-mode loop in the sample phase at ff_cold_highv
(63.2 degrees). Most of its time went into a 3001-point DC sweep of a block bench that has since been
replaced by ``loops``.

Results
-------

.. crossed results start: written by scripts/crossed_table.py

From ``signoff run corners/crossed.toml -j 3`` on a clean export of commit 68d108a, 99 CPU minutes with three simulations at a time (38 minutes of wall time). Both amplifiers are their extracted layouts in every bench; signoff names a bench ``schematic`` when it also holds schematic blocks (switches, capacitor arrays), and ``configured`` when it holds only the drawn cells.

=================  ======  ============  =============  ==================  =========  =========  ============  ============  =============  ============================
Row                Unit    Limit         ss_cold_lowrc  ff_hot_lowv_highrc  sf_cold    fs_cold    sf_hot_highv  fs_hot_highv  ff_cold_highv  Worst
=================  ======  ============  =============  ==================  =========  =========  ============  ============  =============  ============================
switch_resistance  ohm     at most 1000  844.1          341.4               696.5      401.9      293.7         245.4         192.3          844.1 (ss_cold_lowrc)
pm_main            deg     at least 55   83.88          85.21               91.44      84.15      86.73         80.54         90.66          80.54 (fs_hot_highv)
pm_aux             deg     at least 55   102.2          95.18               104.1      97.86      91.52         90.25         90.01          90.01 (ff_cold_highv)
pm_cm_main         deg     at least 55   92.87          129.3               113.4      148.1      115.5         144.7         123            92.87 (ss_cold_lowrc)
pm_cm_aux          deg     at least 55   71.82          69.39               69.93      69.22      67.9          66.7          66.42          66.42 (ff_cold_highv)
pm_servo_main      deg     at least 55   91.28          90.68               90.77      90.74      90.77         90.67         90.37          90.37 (ff_cold_highv)
pm_replica_aux     deg     at least 55   79.7           79.39               80.58      78.58      81.31         77.75         77.55          77.55 (ff_cold_highv)
noise              uV rms  at most 250   156.7          182.3               148.8      152.1      200.3         200.2         162.3          200.3 (sf_hot_highv)
main_common_mode   mV      at most 10    3.647          5.54                1.845      6.532      4.41          0.5306        2.607          6.532 (fs_cold)
aux_common_mode    mV      at most 10    5.934          6.434               6.633      6.468      8.754         8.25          8.805          8.805 (ff_cold_highv)
main_memory        %       at most 0.05  0.002014       0.0005207           4.599e-05  2.648e-05  2.547e-06     3.929e-05     1.79e-07       0.002014 (ss_cold_lowrc)
subadc_function    codes   at most 0     0              0                   0          0          0             0             0              0 (ss_cold_lowrc)
cal_offset         mV      at most 0.5   0.03516        0.05078             0.02734    0.01953    0.04297       0.04297       0.03516        0.05078 (ff_hot_lowv_highrc)
settling           %       at most 0.05  0.0003228      0.0004714           0.0003299  0.0008678  0.0006402     0.00029       0.0005145      0.0008678 (fs_cold)
=================  ======  ============  =============  ==================  =========  =========  ============  ============  =============  ============================

Every row is met at every crossed corner.

.. crossed results end
