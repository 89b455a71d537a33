Design review
=============

The plan was reviewed before design by readers who saw only the specification and the plan, and each
finding below was shown with a failing case. A second set of cases (rows 12 to 15) was found later by
reading the plan and the specification. Every fix is in the circuit, the logic or a bench, and no limit was
eased. The last column names the run that covers the case, with figures from the schematic in the
sign-off run that the README names. Where that part is not built yet, the case
stands in ``signoff/pending``.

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
       ``common_mode`` prints the memory left after one sample phase.
   * - 3
     - At ss_cold a regular-threshold transmission gate is off at mid-scale (80 kohm at 0.9 V).
     - blocking
     - Every analog switch is an lvt transmission gate (``switch_tg``), 12/0.35 um NMOS with 24/0.35 um PMOS
       or larger.
     - ``switch`` bench: 844 ohm largest from 0.45 to 1.35 V at ss_cold (project row ``switch_resistance``).
   * - 4
     - With two clocks per bit, cycle A of each bit ran on the old code and codes 20.5 to 24.5 all ended at 24.
     - blocking
     - Three clocks per bit in ``cal_ctrl`` (store, compare, strobe). The decision is held by the comparator
       latch and read at the start of the next comparison.
     - ``stage`` at tt (47 clocks, 0.042 %). The logic bench with every target code is pending.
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
     - The model's noisy calibration is pending, and ``cal_clocks`` in ``stage`` holds the sequence inside 64
       clocks.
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
     - ``common_mode`` holds it as the project row ``main_memory``, and ``settling``.
   * - 13
     - A p2e made by a fixed 45 ns delay cannot hold over corners and blinds the settling bench, because the
       long reference would be frozen at the same 45 ns.
     - major
     - p2e falls at the clock's rising edge and every control is held by the p1 latches until p2 has fallen.
       The settling bench measures the phase delays, sets the clock's low time so that p2 rises exactly
       45 ns before p2e falls, and then repeats with a 400 ns low time as the reference.
     - ``settling`` (prints ``clock_low_ns`` and ``amplify_ns``). It now runs the long low time for four
       periods after the common modes have settled, in the same run.
   * - 14
     - Repeated comparisons at one code cannot repair a wrong search decision, and without noise the count
       saturates, so quantization is a full step.
     - major
     - After the search each comparison moves the code one step up or down, and the rounded mean of the
       eight codes is latched. One full step (0.05 %) of quantization is budgeted.
     - ``stage``; the model's noisy calibration with comparator noise is pending.
   * - 15
     - The common-mode loops were checked only in the amplify phase, while in p1 the auxiliary load falls
       about 4.5 times.
     - major
     - Both common-mode loops are probed in p1 as well, and ``loops`` reports the lower margin of the two
       phases.
     - ``loops``: the auxiliary common-mode loop has 65 degrees in p1 against 91 in the amplify phase at tt,
       and the row takes the lower.
