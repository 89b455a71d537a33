Design review
=============

The plan was reviewed before design by readers who saw only the specification and the plan, and each finding
below was shown with a failing case. A second set of cases (rows 12 to 15) was found later by reading the plan
and the specification, rows 23 to 26 came from driving each block as the finished stage drives it, row 27 from
the CPU time of the whole sign-off, and row 28 from whole-stage runs read after p2 falls. Every fix is in the
circuit, the logic, a bench or the datasheet, and no limit was eased. The last column names the run that
covers the case, with figures from the sign-off run that the README names. Where that part is not built yet,
the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator's input capacitors meet on one summing node but took the crossed main output, so they
       formed vm2 - vm1. At a calibrated stage the preamplifier input moved by about -1 V instead of 0 and the
       search ended at code 0 or 31.
     - blocking
     - CMa and CMb take the main outputs uncrossed, and only the series adder CA is crossed (``ip/calcomp.sp``).
     - ``stage`` at tt: the search ends at code 16 and the gain error is 0.042 % (schematic).
   * - 2
     - Cc was never emptied. The open-loop main OTA keeps most of the last residue through the sample phase,
       so the sum gained c times the previous residue.
     - blocking
     - The main outputs are shorted in p1 (``xshm``), and so are the first-stage outputs inside ``ota_main``
       (row 12).
     - ``settling`` (full-scale steps from the opposite residue) and the alternating staircase in ``stage``.
       ``stage`` fits the memory left after each sample phase that follows a large residue.
   * - 3
     - At ss_cold a regular-threshold transmission gate is off at mid-scale (80 kohm at 0.9 V).
     - blocking
     - Every analog switch is an lvt transmission gate (``switch_tg``), 12/0.35 um NMOS with 24/0.35 um PMOS
       or larger.
     - ``switch`` bench: 844 ohm largest from 0.45 to 1.35 V at ss_cold (project row ``switch_resistance``).
   * - 4
     - With two clocks per bit, cycle A of each bit ran on the old code and codes 20.5 to 24.5 all ended at 24.
     - blocking
     - The latch fires at the start of the clock after cycle B, and ``cal_ctrl`` passes its decision to the
       trim without a register in that clock, so the p1 latches take the new code in the same sample phase
       (a third clock per bit did this in the first cut, at 13 clocks more of calibration).
     - ``stage`` at every corner: 35 clocks, code 16 (clean-clone run of 19c227e). The ``logic`` bench with
       every best code from 0 to 31 and between codes checks in each run that cycles A and B of every
       comparison ran on one code, and a patch that delays the model latch past the sample phase makes it fail
       (``tests/test_logic.py``).
   * - 5
     - The residue's error is the product of the two loops' errors, so two 40 MHz loops leave about 0.08 %
       at 45 ns.
     - blocking
     - Main loop at least 40 MHz and auxiliary loop at least 80 MHz, sized with CA, the comparator and the
       trim bridge as loads.
     - ``settling`` gives 0.0052 % at worst (ss_cold), and ``loops`` gives the main loop 74 MHz and auxiliary loop 99 MHz at tt.
   * - 6
     - One comparison per bit leaves a 3 sigma code error near 0.12 % with the estimated decision noise.
     - major
     - Eight tracking comparisons after the search step the code up or down, and their rounded mean is
       latched (row 14).
     - The model's noisy calibration over 1000 seeds at each corner (``make records``), and ``cal_clocks`` in
       ``stage`` holds the sequence inside 64 clocks.
   * - 7
     - A bench reading the floating plates after the main side opens sees that switch's charge.
     - major
     - CA opens on its auxiliary side first, at the fall of p2e, and every bench reads across CA between the
       falls of p2e and p2.
     - ``stage`` and ``settling`` (``benches/stage_post.py`` samples midway between the two falls).
   * - 8
     - The comparator's input capacitors attenuate about 3.4 times, so a 0.5 mV preamplifier offset is
       1.7 mV of span.
     - major
     - The offset limit is referred to the residue, and the preamplifier is designed for about 0.15 mV at its
       own input.
     - ``calcomp``: 0.14 mV worst of 16 mismatch samples, referred to the residue.
   * - 9
     - Auto-zero and strobe launched by the logic from the clock edge that ends the amplify phase race the
       residue.
     - major
     - The stage latches every control in p1, opens auto-zero at the fall of p2e and strobes from a delayed
       p1 after the inputs have been frozen at the fall of p2. The logic only enables them.
     - ``stage`` at all four corners: 47 clocks and at most 0.045 % gain error.
   * - 10
     - A model built only from .ac misses the settling error and hold step.
     - major
     - The model takes settling and hold step from short transients.
     - Pending with the model bench.
   * - 11
     - A trim MSB at half size failed no row.
     - major
     - Rows on the extracted trim steps (smallest, largest, range).
     - Pending with the model bench and the planted fault.
   * - 12
     - Shorting only the main outputs leaves the first-stage outputs and Miller capacitors charged, and the
       second stage drives current through the short, so about 8 % of the previous residue stays at the end of
       p1.
     - blocking
     - ``ota_main`` also shorts its first-stage outputs in p1.
     - ``stage`` holds it as the project row ``main_memory``, and ``settling``.
   * - 13
     - A p2e made by a fixed 45 ns delay cannot hold over corners and blinds the settling bench, because the
       long reference would be frozen at the same 45 ns.
     - major
     - p2e falls at the clock's rising edge and every control is held by the p1 latches until p2 has fallen.
       The settling bench measures the phase delays in its first clocks, sets the clock's low time so that
       p2 rises exactly 45 ns before p2e falls, and goes on with a 400 ns low time as the reference.
     - ``settling`` (prints ``clock_low_ns`` and ``amplify_ns``), in one transient with the long low time
       for four periods after the common modes have settled.
   * - 14
     - Repeated comparisons at one code cannot repair a wrong search decision, and without noise the count
       saturates, so quantization is a full step.
     - major
     - After the search each comparison moves the code one step up or down, and the rounded mean of the
       eight codes is latched. One full step (0.05 %) of quantization is budgeted.
     - ``stage``; the model's noisy calibration over 1000 seeds at each corner (``make records``), with the
       comparator noise of its summing nodes and its preamplifier.
   * - 15
     - The common-mode loops were checked only in the amplify phase, while in p1 the auxiliary load falls
       about 4.5 times.
     - major
     - Both common-mode loops are probed in p1 as well, and ``loops`` reports the lower margin of the two
       phases.
     - ``loops``: the auxiliary common-mode loop has 65 degrees in p1 against 91 in the amplify phase at tt,
       and the row takes the lower.

Review of the first cut
-----------------------

The first cut (schematic, four corners) was read against the specification and the plan, and six stage
transients at tt and one clean-clone CI run were made to check it. Each finding below was fixed at its
cause. Figures in the last column come from the sign-off run that the README names, on the extracted
amplifiers, unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - One stage transient cost 10.5 to 13 CPU minutes and CI 209 CPU minutes, close to CI's two hours on a
       2-core machine, and the stage's 20-minute limit was passed on a busy machine.
     - blocking
     - Cheaper decks (loop sweeps at 10 points a decade, one settling run with the long clocks at its end,
       eight bisection steps in ``calcomp``, ``xtrtol = 3`` in the stage after a reltol = 1e-4 reference agreed
       within 9.2 uV), and ``minutes`` set to at least three times a run's CPU need.
     - CPU per bench and in all in the README. Not met: all of CI took 360 CPU minutes, 188 of them in twelve stage runs of about 15.7 (see the README).
   * - 17
     - The search ended at floor(x) and tracking alternated k and k + 1, so the rounded mean was always
       k + 1: 0 to 1 step high, never low (0.042 % at code 16 where code 15 gave 0.009 %).
     - major
     - A half-size trim unit couples its own main output in calibration and the other output in conversion,
       so every comparison runs half a step above the conversion code and the nearest code is latched.
     - ``stage`` prints ``trim_code`` and ``gain_error_signed_pct``: code 16 at every corner, -0.0011 % at
       tt and -0.0074 % at ss_cold, and at most 0.034 % (code 15) over eight mismatch samples.
   * - 18
     - The gain error after calibration grew with the distance of the final code from mid-code, beyond one
       step plus the comparator offset.
     - major
     - The adder's auxiliary-side switch shed a channel charge whose split followed the main output level,
       so CA held up to 0.29 mV less than the live sum at a 0.4 V residue. The switch is now 4/8 um, which
       leaves 0.04 mV (stage fixture at tt, schematic). The stage fits CA's held residue against the live
       sum and prints the factor and the step.
     - ``stage`` prints ``adder_k``, ``hold_step_mv`` and ``adder_residue_uv``, fitted together so that the
       term in the residue stays out of k (0.034, 0.0007 mV and -35 uV at tt, dev run);
       ``gain_error_mismatch``, 0.034 % at worst over eight samples.
   * - 19
     - Cc's charge at the fall of p1e held the main output's noise across its p1 short, uncancelled (about
       26 uV at ff_hot).
     - major
     - Cc's main-side plates, with every trim unit, sit on vcm in p1 and join the main output in p2. The
       noise estimate now integrates across CA, where the adder switches' kT/C is already counted.
     - ``noise``: 215 uV at worst (ff_hot), 180 uV at tt.
   * - 20
     - The wire loads stood for routing that extraction would not restore.
     - major
     - ``route_main`` and ``route_aux`` hold the stage routing from the floorplan and stay in ``signal_path``;
       the in-cell estimates were dropped when the cells were drawn and extracted.
     - ``noise`` and ``settling`` with the extracted cells.
   * - 21
     - ``loops`` wired CA with the opposite sign and lacked the trim load; the PSRR fit took start-up drift
       into the tone; the stage read the common mode inside the p2e kick; 2 of 8 samples had the auxiliary
       common mode 24 mV low.
     - minor
     - Every bench that needs the network instantiates ``signal_path``; the PSRR fit removes a linear drift;
       the common modes are read just before p2e falls; project rows hold both common modes under mismatch.
     - ``loops``, ``psrr``, ``stage`` (rows ``main_common_mode_mismatch`` and ``aux_common_mode_mismatch``:
       5.6 and 14.0 mV at worst against 20, clean-clone run of 19c227e).
   * - 22
     - The replica servo of ``ota_main`` and the cmref replica of ``ota_aux`` are feedback loops that no bench
       showed. The cmref loop had 50.7 degrees in p1 (schematic, tt).
     - major
     - Each replica's gate has its own pin, joined at the stage, and ``replica`` opens the loop there with a
       series probe in both phases. 50 fF on cmref slows its p1 loop.
     - ``replica``: 90.7 degrees for the servo and 77.6 for the cmref replica at worst
   * - 23
     - The calibration comparator's auto-zero short across the summing nodes (0.42 um a side, 51 kohm at
       ss_cold) left part of the main outputs' slew in cycle A stored when auto-zero released. Calibration
       at ss_cold latched code 17 where code 16 gives about -0.011 % (stretch row 0.076 %).
     - major
     - The short is 2/4 um and settles the summing nodes in 9 ns at ss_cold, against 84 ns before. The shorts
       between the preamplifier stages stay at minimum size, because widening them raised the offset under
       mismatch.
     - ``small_switches``: the short settles in 9.1 ns at ss_cold (``short_settling``, at most 25 ns).
       ``stage`` at ss_cold latches code 16 with -0.0095 %, and the stretch row is 0.0095 % at worst over the
       four corners (clean-clone run of 19c227e).
   * - 24
     - The comparator bench stepped ideal main outputs while the vcm ties were still closed, so it saw only
       the static offset (0.066 mV at ss_cold where the stage's comparator was off by about 0.6 mV), and the
       model took its offset from it. No row covered the small switches.
     - major
     - ``calcomp`` runs the signal path from power-up through calibration comparisons, with both amplifiers
       slewing from the previous cycle, and finds the span at which the decision turns. The model takes the
       comparator offset from the same deck. ``small_switches`` gives each small switch class (auto-zero
       short, comparator select, trim select, adder switch) a settling row at its own node's capacitance.
     - ``calcomp``: ``cal_offset`` 0.265 mV at worst over 16 mismatch samples at tt (sample 2), and
       ``cal_offset_corners`` 0.118 mV at worst over the four corners (ff_hot), clean-clone run of 19c227e.
       The four small-switch rows are 9.5 ns at worst (adder switch, ss_cold).
   * - 25
     - The PSRR fit started at the ripple onset, so its first residue was amplified before the ripple began
       and the drift term traded with the tone over the single period (76.2 dB at tt).
     - minor
     - The fit drops the first residue after a ripple onset of 1.2 us, once the common-mode loops have
       settled at every corner, and fits one ripple period with a drift term. A three-period fit of a long
       run of the worst sample gave 71.5 dB against 71.6 from one period (dev runs). Single residues scatter
       by about 4 uV against a 7.7 uV tone, so one-period windows scatter by 0.64 dB.
     - ``psrr``: 66.6 dB at worst over 16 mismatch samples (tt sample 14), clean-clone run of 19c227e.
   * - 26
     - The stage's requirement on its reference and vcm sources was stated nowhere, and the benches drove them
       through 20 ohm. With refp, refn and vcm each through 50 ohm (200 pF kept), calibration latched code 15
       with +0.057 % at tt and at ss_cold, where code 16 gives -0.003 % and -0.0095 % (stage bench, dev runs),
       because the reference that calibration samples as its input moves between the phases.
     - major
     - The datasheet requires at most 35 ohm with at least 200 pF on each pin. Calibration still latched the
       nearest code at 38 ohm at tt and ss_cold, and 40 ohm gave code 15 at ss_cold (dev runs). The stage and
       comparator benches run at 35 ohm.
     - ``stage`` at 35 ohm: code 16 at every corner (-0.0095 % to +0.0065 %), clean-clone run of 19c227e.
       Over eight mismatch samples the worst is +0.0403 %, where sample 5 latched code 16 one code off the
       nearest (``signoff/pending``). A sample of the run of 52c3039 with the same kind of miss latched the
       same code through 20 and 30 ohm too (dev runs), so the miss does not come from the references.
   * - 27
     - The clean-clone sign-off took 635 CPU minutes and 97 minutes on 8 cores (stage 246 in twelve runs,
       psrr 144, calcomp 78, common_mode 27, settling 27, and the trim fault's rerun of the model bench at
       four corners), about 320 minutes on a 2-core machine against CI's 120. In 20-clock runs of the stage,
       ideal clock phases took 172 CPU seconds against 306 with the clock generator.
     - blocking
     - Cut what is simulated, not its accuracy: a comparison in two clocks, one bench from power-up for the
       stage and its common modes, the trim fault on the coupling network alone, shorter PSRR and settling
       runs, a clock generator with fewer slow sequential edges, and wider extracted fingers (table below).
     - CPU per bench and in all, in the README: 328 CPU minutes and 47 minutes on 8 cores (clean-clone run of
       19c227e), still over the 150 that a 2-core machine needs (``ci_cpu`` in ``signoff/pending``).
   * - 28
     - The datasheet did not pass row 7's hazard to the next stage: it named no CA plates for its summing
       nodes.
     - major
     - The datasheet's timing and pins name resap and resan.
     - The datasheet alone, no run.

Row 27 lever by lever, each measured on its own at tt against the circuit and benches before it (dev runs),
and what the whole sign-off spent on each bench before and after (clean-clone runs of 52c3039 and 19c227e,
analysis CPU minutes from ``scripts/bench_cpu.py``):

=================================  ==========================================  ======================================
Lever                              Saving on its own at tt (dev runs)          Benches in the whole run (minutes)
=================================  ==========================================  ======================================
a. comparison in two clocks        stage 1,019 to 884 s (-13 %), comparator    stage 246.3 to 144.8, calcomp 77.8
                                   bench 186 to 127 s (-31 %)                  to 51.2, model 34.8 to 22.5
b. one power-up bench              the common_mode bench, 12 runs              common_mode 27.1 to none
c. faults on short benches         the trim fault's model bench at four        faults 1,092 to 181 s of wall time
                                   corners to 4.4 s a corner
d. shorter PSRR and settling runs  PSRR 422 to 270 s, settling about -20 %     psrr 143.6 to 57.2, settling 27.0 to
                                                                               17.5
e. clock generator                 20-clock stage 320 to 273 s (-15 %)         in stage, psrr, settling and model
f. wider extracted fingers         20-clock stage -11 to -18 %                 in every bench with the amplifiers
=================================  ==========================================  ======================================

The whole of ``.ci/run`` went from 635 to 328 CPU minutes. What is left is the stage bench (145 minutes in
twelve runs fixed by the rows, about 12 a run), the PSRR bench (57) and the comparator bench (51). The phase
rows of the new clock generator added 1.2 minutes.
