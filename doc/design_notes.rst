Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in.

Calibration logic and co-simulation
-----------------------------------

d_cosim found no ports
   The Icarus instance reported 0 of 3 inputs and 0 of 10 outputs. An ``op`` analysis had run before the
   transient in the same deck, and the co-simulation does not come back after it. The stage deck runs the
   transient alone.

Vector order of d_cosim
   The XSPICE port lists follow each Verilog vector from its most significant bit, so ``in_bus[2:0]`` is listed
   as ``[cmp rst_n clk]``. This was found with a three-bit test and is written next to the instance.

Decision read on a stale comparator
   A first self-check of ``cal_ctrl`` ended on wrong codes because the model comparator answered after the edge
   at which the logic reads it. In the stage the latch decides at the start of its strobe clock, so the model
   comparators now answer 2 ns after that rising edge.

Comparison in two clocks
   The first two-clock ``cal_ctrl`` registered the decision at the start of the next comparison, so that
   comparison's cycle A ran on the old code. A third clock per comparison fixed it, at the cost of 13 clocks
   of calibration in every stage run. The preamplifier is frozen at the fall of p2e in cycle B, so the latch
   can fire at the start of the next clock, and ``cal_ctrl`` now passes the decision to the trim outputs
   without a register in that clock. The p1 latches take the trim before the sample phase ends, while the
   trim buses still sit on vcm, and the new code is registered at the next edge. Every run of the logic
   bench checks that cycles A and B of each comparison ran on one code, and a test applies a patch that
   delays the model latch past the sample phase to show that the check fails then. The flow times the path
   from cmp to trim between the 20 ns input and 55 ns output delays (15.6 ns of setup slack, flow run of
   this change).

Clock generator
---------------

Slow phase edges at ss_cold
   With two-stage drivers the 3 pF of switch gates on p1 and p2 gave 4.8 ns edges at ss_cold. The drivers were
   given four (true) and three (complement) stages ending in 32/64 um inverters, which gave 1.2 ns at ss_cold.
   The entry on sequential edges below replaced them.

p2e to p2 delay
   A four-inverter delay of 1 ns at tt grew to 3.5 ns at ss_cold and ate into the amplify phase. Two long-channel
   inverters then set it (1.1 ns at tt, 1.6 ns at ss_cold), until the poly RC below took their place.

Sequential edges that set the time step
   A 20-clock cut of the stage deck at tt took 435 accepted and 150 rejected time points a clock with the clock
   generator, against 320 and 65 with ideal phases. Each clock edge ran through up to 16 stages in series before
   the last phase had switched (input buffer, NOR, two long-channel inverters, NOR and inverter, two more
   long-channel inverters for the non-overlap delay, the other phase's NOR pair and its four-stage driver), and
   each stage forced its own run of short steps. The phase bench also showed that the circuit missed two of its
   own requirements: the gaps were 0.92 ns at tt and 0.73 ns at ff_hot, and p1e and p2e rose 0.17 to 0.32 ns
   before p1 and p2.

   Each late phase now comes from one AOI gate and one 32/64 um inverter, with p1 = (clk and p2b_late) or
   p1e_late. The two delayed signals are p2b and p1e through a poly RC (about 20 kohm with 50 to 65 fF), so a
   phase rises only after the other one has actually fallen. The complement is the AOI output through a 16/32 um
   inverter and a second 32/64 um inverter. p1e is clk and p1 (a NAND and a 12/24 um inverter), so it falls with
   the clock and rises after p1. A clock edge now passes at most 12 stages, two of them RC delays, and the
   circuit has 56 transistors (four of them capacitors) and four resistors against 88 transistors. In dev runs
   with lumped loads a single long-channel inverter in place of the RC gave a gap of 1.25 ns at ff_hot and
   2.65 ns at ss_cold, outside the 1 to 2 ns window, while the RC keeps it between 1.14 and 1.62 ns.

   The first cut fed p2eb's NOR with the clock itself, so p2eb rose 40 ps before p2e fell and the adder switch
   turned off on its p side first. The stage at tt then calibrated to the same code 16, but with adder_k 0.0299
   against 0.0340 and a gain error of +0.0157 % against -0.0032 %. p2eb now takes the clock one inverter later and
   rises 25 ps after p2e falls, as in the old circuit.

   The phases below come from ``benches/clock_phases.sp`` (``signoff sim signoff/residue.toml clock_phases
   --corner X --samples 0``), which runs the whole stage with the amplifiers as extracted and the clock generator
   from the schematic. Each cell gives old / new, where old is the circuit of commit 8043edd. Times are in ns
   at half the supply, and edges are 10 to 90 %. The lag is the smaller of p1e's rise after p1's and p2e's
   after p2's, and the skew is the worst complement crossing against its true phase.

   ====================  ===============  ===============  ===============  ===============
   Figure                tt               ss_cold          ss_hot           ff_hot
   ====================  ===============  ===============  ===============  ===============
   gap p1 to p2          0.92 / 1.27      1.35 / 1.56      1.37 / 1.62      0.73 / 1.14
   gap p2 to p1          0.93 / 1.25      1.35 / 1.52      1.36 / 1.61      0.74 / 1.14
   p1e before p1         1.08 / 1.16      1.55 / 1.59      1.53 / 1.40      0.89 / 0.92
   p2e before p2         1.11 / 1.16      1.57 / 1.60      1.58 / 1.40      0.91 / 0.93
   lag of p1e, p2e       -0.23 / 0.11     -0.32 / 0.15     -0.32 / 0.17     -0.18 / 0.10
   amplify window        47.97 / 47.57    47.06 / 46.86    47.07 / 47.00    48.36 / 47.94
   edge p1, p2           0.08 / 0.18      0.10 / 0.21      0.08 / 0.21      0.06 / 0.17
   edge p1b, p2b         0.07 / 0.08      0.10 / 0.11      0.11 / 0.12      0.08 / 0.09
   edge early phases     0.08 / 0.09      0.09 / 0.09      0.12 / 0.10      0.07 / 0.08
   skew, late phases     0.05 / 0.05      0.06 / 0.09      0.04 / 0.10      0.03 / 0.06
   skew, early phases    0.03 / 0.04      0.06 / 0.03      0.05 / 0.07      0.03 / 0.04
   ====================  ===============  ===============  ===============  ===============

   The stage loads p1, p1b, p2 and p2b with about 0.3 pF and the early phases with 0.02 to 0.09 pF (the
   charge that each driver delivers in one edge at tt), a tenth of the plan's 3 pF and 1 pF, which is why every
   edge is so much faster than 1.2 ns. The drivers are still sized for the plan's loads. With 3 pF and 0.8 pF
   lumped on the outputs at ss_cold (dev runs in plain ngspice), p1 switches in 0.83 ns against 0.81 ns before
   and p1e in 0.59 ns against 0.58 ns. With those loads the gap grows to 2.1 ns, because the delays start
   from the slower outputs.

   The saving was measured on the stage deck cut to 20 clocks (``tran 1n 2.01u``) at tt, run in ngspice with
   the sign-off start-up file, one thread, old and new side by side on the same machine (dev runs on the
   schematic clock generator and the extracted amplifiers):

   ======================  =======  =======  ======
   Figure                  Old      New      Change
   ======================  =======  =======  ======
   CPU time (user)         320 s    273 s    -15 %
   accepted time points    8,710    7,756    -11 %
   rejected time points    3,021    2,558    -15 %
   Newton iterations       43,955   37,976   -14 %
   ======================  =======  =======  ======

   The phase bench carries project rows for the 1 to 2 ns gaps and for the early phases' lag at every
   corner, and the comparator and common-mode benches take their ideal phases from its figures at tt.

   Ideal phases took 44 % less CPU time in the same cut, so about two thirds of the generator's cost remains.
   The whole stage then took 939 CPU seconds at tt and 962 at ss_cold, calibrated to code 16 at both, with a
   gain error of +0.0048 % at tt and -0.0094 % at ss_cold (-0.0032 % and -0.0093 % in the clean-clone run of
   52c3039).

Benches
-------

Mismatch runs while designing
   ``signoff sim`` runs the mismatch samples of any row with ``samples`` on the same bench, so a single stage run
   at tt started nine simulations. Use ``--samples 0`` while designing.

Double clock edges in the co-simulation
   In the stage run the calibration sequence skipped and repeated states, although the same logic ran correctly
   in a small deck. The input bridge had an undefined band between 45 % and 55 % of the supply, and the many
   time points of the stage's edges landed inside it, so the logic saw 0-x and then x-1, two rising edges. The
   bridge now switches at half the supply with no band.

Floating sampling bus
   The common modes of both amplifiers collapsed after power-up and recovered only when calibration began.
   The input-select gate drove the conversion switch with the inverse of what it should, so outside
   calibration no switch fed the sampling bus and the bottom plates sampled a floating node. The two
   inverters of ``input_select`` now take cal and its complement the right way round.

Main amplifier
--------------

Regular-threshold PMOS
   ``pfet_01v8`` has a threshold near 1 V in this kit, so a 10/0.5 um device carried only 3.5 uA at 1 V of
   source-gate voltage and the first-stage outputs sat at 0.63 V. Every PMOS of the amplifier is lvt.

Low first-stage gain
   The lvt PMOS at L = 0.5 um has a large output conductance, and the 100 kohm common-mode sense resistors loaded
   the first stage, which gave 51 dB. Cascodes on both sides of the first stage and 500 kohm sense resistors give
   69 dB.

Ringing common-mode loop of the first stage
   The 500 kohm sense resistors with the load-gate capacitance put a pole near 3 MHz in the first stage's own
   common-mode loop, and its margin fell to 22 degrees. A 50 fF capacitor across each resistor restored it.

Supply current 50 % high
   Channel-length modulation in short mirrors raised the tail and the second stage. Mirrors are now L = 1 um and
   the second stage is 120/0.5 um, which gives 1.1 mA.

Auxiliary amplifier
-------------------

Cascodes in triode
   A single-diode bias put the PMOS cascode gate 0.4 V low, which cost 10 to 30 dB of gain, and it tracked
   temperature badly at ss_hot. The cascode bias is now a triode device over a cascode replica, with the PMOS
   cascodes at L = 0.7 um and the loads at L = 1 um.

Feedback factor below the plan
   The 60/0.35 um lvt input pair adds about 0.3 pF per input, so the loop's feedback factor is about 0.25
   instead of 0.31. The loop still crosses at 99 MHz at tt with 93 degrees.

Comparators
-----------

Sub-ADC thresholds pulled by kickback
   The four input gates of each comparator pulled both high-impedance ladder taps at every strobe, and inputs
   0.1 V from a threshold gave the wrong code. About 1 pF of MIM on each tap holds them.

Charge on floating plates
   Opening the calibration comparator's bottom plates left about 1 mV at the preamplifier input, with opposite
   signs in the two cycles, because the plates are fed through different source impedances. A switch between
   the last preamplifier stage and its output capacitors now freezes the latch input at the fall of p2e.

Auto-zero charge injection under mismatch
   The threshold mismatch of the switches that tie the preamplifier inputs to vcm left up to 1.26 mV of residual
   offset at the residue. The vcm ties now close only for the first few nanoseconds of auto-zero and are minimum
   size, while the shorts across each input pair stay closed until p2e falls (0.14 mV worst of 16 samples at tt).

Benches
-------

Operating point of switched-capacitor nodes
   Nodes that only capacitors touch have no DC path. Very large resistors lost to junction leakage at 85 C and
   left the amplifiers off. The loop and noise benches reach them through 1e9 H chokes, and the common-mode
   control nodes through a servo source behind a choke that sets the level the refresh would settle to. These
   parts sit in the benches only and have no effect above a few hertz.

Simulation time of the whole stage
   A copy of the stage deck run directly in ngspice at tt took 19 CPU minutes at reltol = 1e-4, against 4 in the
   plan. With KLU and reltol = 1e-3 it took 10.4 minutes, and the two runs agreed on every residue within 10 uV and on the gain error within 0.001
   percentage points (0.0389 % against 0.0397 % at tt). The transient benches of the whole stage therefore run at
   reltol = 1e-3 with KLU. The run still takes more than twice the plan's CPU time; most of it goes into the
   500 time points that every clock's edges force.

Dev runs without the kit's compatibility mode
   Runs of a copied deck in plain ngspice showed the auxiliary output common mode 17 to 28 mV low, while the
   same stage through the sign-off wrapper sat within 9 mV. The wrapper sets ``ngbehavior=hsa``, which the kit
   needs for devices with several fingers, and without it the multi-finger CMFB devices no longer matched their
   replica. Every figure in the documents comes from runs through ``signoff``.

Auxiliary common mode under mismatch
   In two of the eight mismatch samples of the stage at tt the auxiliary output common mode sat 24 mV below
   0.9 V, outside the 20 mV start-up window, although start-up is judged at the corners only and met there
   (10 clocks at ss_cold). Part of it was the reading: the stage bench read the common mode between the falls
   of p2e and p2, inside the kick of the adder switches (about 3 mV on each auxiliary output). Every bench
   now reads it 0.3 to 0.5 ns before p2e falls. The rest is the mismatch of the 1/5 refresh replica. The
   ``common_mode`` bench runs the signal path from power-up with eight mismatch samples, and gave 10.5 mV at
   worst for the auxiliary and 7.5 mV for the main amplifier (schematic, dev run at tt), against the 20 mV
   window that the project rows hold under mismatch. With the extracted amplifiers the sign-off run gave
   13.0 mV for the auxiliary amplifier under mismatch, and 9.8 mV at ff_hot against the 10 mV of the corner
   row, which is the thinnest margin in the stage. A larger replica is the next step if it moves further.

Adder hold step that follows the main output
   With the auxiliary side of each CA switched by a 16/32 um gate, what CA held after the fall of p2e was up
   to 0.29 mV smaller than the live sum at a 0.4 V residue, and only 0.12 mV smaller at 0.8 V. The switch's
   channel charge splits between the auxiliary output and CA, and the CA side sees the main output through
   the main-side switch, whose resistance moves with the output level, so the split follows the residue and
   bends the transfer. The comparator weighs the live sum, so this also sits between calibration and
   conversion. At 4/8 um the difference is 0.04 mV at worst (dev runs of the stage fixture at tt, code 16).
   The switch still settles CA in about 1 ns.

Noise counted twice at the adder
   The first estimate integrated the amplify-phase noise at the amplifier outputs and added kT/CA for the
   adder switches. The switches' thermal noise is already in the .noise run, so the sampled charge was
   counted twice. The estimate now integrates the noise across both CA, which is what the next stage gets
   when the auxiliary side opens, and adds only the top-plate kT/C of the auxiliary network. At ff_hot this
   gave 219 uV where the old sum gave 248 uV (schematic, dev runs).

Main output noise held on Cc
   Cc took the main output directly, so its charge at the fall of p1e held the main output's noise across
   the p1 short with a weight of one. Cc's main-side plates, and every trim unit with them, now sit on vcm
   through p1 and join the main output only in p2 through a 16/32 um switch. The path, the residue memory
   and the supply ripple that took it are gone, and Cc's own sampled charge is part of the measured top-plate
   capacitance.

Calibration one step high
   The search ended at floor(x), where x is the code at which the span equals 2 vref, and tracking then
   alternated between that code and the next, so the rounded mean was always one above floor(x). A half-size
   trim unit now couples its own main output during calibration and the other output during conversion, so
   every calibration comparison runs half a step above the conversion code, and the result is the nearest
   code.

Replica loop of the auxiliary amplifier
   The half-circuit replica that sets cmref is a feedback loop through xr10. In p1 the refresh capacitors
   are off cmref, and the loop crossed at 910 MHz with 50.7 degrees at tt. 50 fF on cmref brings it to
   73 to 78 degrees over the corners (dev runs of ``replica``).

Loop gain of a Miller-compensated replica servo
   A first try read the servo's loop gain from driving-point impedances at two of its nodes, which the
   auxiliary common-mode loop uses. The Miller capacitor bridges those two nodes, so the formula lost the
   pole splitting and gave 38 degrees at 480 MHz. Each replica's gate now has its own pin, joined to the
   replica output at the stage level, and the ``replica`` bench breaks the loop there with a series probe.

Planted compensation slip
   A shorted nulling resistor left pm_main at 57.4 degrees at tt, 58.4 at ss_hot and 60.9 at ff_hot, so it
   would pass the row. The planted fault is a decimal-point slip in both Miller capacitors instead
   (2.43 um for 24.3 um), which gave 19.5 degrees at tt.

Looser transient tolerance with the co-simulation
   ngspice tightens trtol to 1 whenever an XSPICE device is present, and ``.options xtrtol=7`` halves a stage
   run's CPU time. In a stage run at tt it also moved the calibration comparator's threshold by about
   0.1 % of the span and made one search decision wrong, so calibration ended at code 18 with -0.133 % gain
   error, where the default ended at code 16 with -0.024 %. At ``xtrtol = 3`` the stage on the extracted
   cells took 29,545 time points against 43,219, calibrated to the same code at tt, ss_cold and ff_hot, and
   its residues stayed within 9.2 uV of a reltol = 1e-4 run of the default, so the stage uses it.

Longer runs with the extracted cells
   The extracted amplifiers carry every finger as its own device (187 transistors in ``ota_main`` and 165
   in ``ota_aux`` in the layout of 52c3039, against about 60 and 45 lines of schematic) and about 700
   coupling capacitors. A stage run
   at tt took the same number of time points as on the schematic but about 1.35 times the CPU time, and
   the AC loop bench went from 16 s to 2.5 minutes, so its sweeps now take 10 points a decade from 10 kHz
   to 5 GHz, which moved no margin by more than 0.3 degrees.

CPU time against the CI budget
   CI must stay under 150 CPU minutes so that a 2-core machine finishes inside two hours, and took 360. The
   stage bench takes half of it, and its twelve runs (four corners and eight mismatch samples) are fixed by
   the rows. One run simulates 64.5 clocks of 945 transistors, 352 of them the extracted amplifiers' fingers.
   About 450 time points a clock are needed, 330 of them within 4 ns of the two clock edges where the clock
   generator's chains switch, and each point takes about 3.8 Newton iterations. That is about 14 CPU
   seconds a clock, so the stage alone needs about 180 CPU minutes, and at least 150 if the staircase after
   calibration were cut to a few levels. Three kinds of change were tried on copies of the sign-off decks at
   tt, with the residues compared against a reltol = 1e-4 run of the same extracted stage (dev runs):

   ==========================================  ===========  ==============  ===================================
   Change                                      Time points  Analysis time   Residues against the reference
   ==========================================  ===========  ==============  ===================================
   none (gear, xtrtol = 3, the sign-off deck)  29,544       1.00            9.2 uV
   gear, xtrtol = 5                            24,656       about 0.88      22.2 uV in calibration, 13.7 after
   trapezoidal, xtrtol = 3                     20,849       0.81            11.5 uV after calibration, one
                                                                            tracking decision moved
   trapezoidal, xtrtol = 7                     14,261       0.65            46 uV, a sub-ADC decision moved
   gear, chgtol = 1e-13                        16,498       0.72            27 uV
   trapezoidal, chgtol = 1e-13                 12,872       0.63            108 uV
   ==========================================  ===========  ==============  ===================================

   The trapezoidal rule also made a sub-ADC comparator decide wrongly with 100 mV of overdrive in a PSRR run
   (sample 9), so it is used nowhere. Device bypass saved 6 %, and a larger iteration limit, slower bench
   clock edges and a 2 ns step limit saved nothing. Other benches were tried as well. Six pairs of settling
   periods instead of ten left the start-up in the fast residues at ss_cold (0.0033 % against 0.0001 %), a
   ripple starting 0.3 us earlier moved the PSRR of sample 9 from 70.9 to 68.0 dB, and KLU made the
   common-mode bench several times slower, so none of these was kept. The calibration comparator's search
   now runs with 200 ps steps instead of 50 ps. Of three samples, two ended in the same 8 uV bracket and one
   in the next lower one (0.027 against 0.035 mV in sample 7), and a run took 45 CPU seconds against 123.

   With these rows and this circuit CI took 390 CPU minutes in the clean-clone run of b432bd2, which would
   be about 195 minutes on two cores. Wider fingers in the amplifiers are the next entry.

Extracted fingers of the amplifiers
   Magic extracts every finger as its own transistor, so the two amplifiers gave 352 of the stage's 945
   transistors (187 in ``ota_main`` and 165 in ``ota_aux``). To see what wider fingers could save at most, we
   ran a copy of the stage deck cut to 20 clocks (``tran 1n 2.01u``) at tt directly in ngspice on one
   thread, once as extracted and once with every group of parallel fingers merged into one device (same
   model, L and terminals, with W, areas and perimeters summed). Merging left 95 devices and took the run
   from 286 to 196 CPU seconds (8,710 and 8,703 accepted time points, extracted layout of 8043edd).

   The fingers are now as wide as the matching and the replicas allow, which leaves 135 transistors in
   ``ota_main`` and 108 in ``ota_aux``:

   ============  ==================================  ===================  ===================
   Cell          Devices                             Fingers before       Fingers after
   ============  ==================================  ===================  ===================
   ota_main      xmt                                 16 of 10 um          8 of 20 um
   ota_main      xm3, xm4, xm13, xm14                6 of 7 um            2 of 21 um
   ota_main      xm1, xm2 (4 units each), dummies    2 of 2 um a unit     1 of 4 um a unit
   ota_main      xm11, xm12, xnc2                    4 of 4 um            2 of 8 um
   ota_main      xpb, xpb1, xpb2                     4 of 8 um            2 of 16 um
   ota_main      xmb, xmb1, xmb2, xmbt               2 of 2 or 4 um       1 of 4 or 8 um
   ota_aux       xm3 to xm8                          10                   5, twice as wide
   ota_aux       xm9, xm10                           20 of 6 or 2 um      10 of 12 or 4 um
   ota_aux       xr3, xr5, xr7, xr9, xr10            2                    1, as wide as above
   ota_aux       xb3, xb4                            2                    1
   ============  ==================================  ===================  ===================

   Some things can't get wider. The second stage of ``ota_main`` is ten copies of its one-finger replica
   device, and the input pair of ``ota_aux`` has two common-centroid units a side whose finger width is set
   by its two-finger 1/5 replica. Both stay as they were, like the switches and every common-centroid
   order and dummy. With five fingers, every device of the auxiliary cascode stack puts one stripe of
   its upper terminal at the edge, so the auxiliary outputs gain a little junction capacitance. The
   taller auxiliary rows also brought a met3 trunk to 0.78 um from the bottom plate of ``xcrf``, so
   trunks now keep 1.3 um from a MIM's bottom plate. In ``ota_main`` the gate of the narrower xmt landed
   at -1e-15 um instead of on the axis, so its lane looked one-sided and the router sent the trunks of
   four pairs (fp/fn among them) to the cell's outer edges. Drops now snap to the grid.

   Several fingers crossed a width bin of the kit's models (the input pair, xm11, xm12 and the bias units
   of ``ota_main``, xm3, xm4, xm9, xm10, their replicas and xb4 of ``ota_aux``), so currents moved a little. A mirror unit now
   shares its bin with the devices it mirrors more often than before (xmb with the 4 um fingers of xm7,
   xmbt with xmt, xb4 with xb3). The loop bench of the residue stage on the extracted cells
   (``signoff sim ... loops``, before on 8043edd, after on this layout) gave:

   ===================  ==============  ==============  ==============  ==============
   Figure               tt, before      tt, after       ss_hot, before  ss_hot, after
   ===================  ==============  ==============  ==============  ==============
   pm_main (deg)        84.4            83.3            85.0            83.7
   pm_aux (deg)         93.1            92.8            100.2           99.8
   pm_cm_main (deg)     114.2           117.9           112.7           117.1
   pm_cm_aux (deg)      68.0            68.7            71.2            71.7
   pm_servo_main (deg)  56.9            57.4            55.0            55.4
   main UGF (MHz)       71.1            70.0            53.7            52.7
   aux UGF (MHz)        115.6           112.8           104.2           101.7
   main gain (dB)       68.6            68.8            66.0            66.1
   aux gain (dB)        59.4            58.1            56.1            55.7
   ===================  ==============  ==============  ==============  ==============

   The cell configurations passed DRC, LVS and extraction, with pm_main_cell from 78.7 to 93.0 degrees and
   pm_aux_cell from 89.1 to 105.0 degrees over the four corners.

   The same 20-clock deck at tt, run directly in ngspice with the new cells, took 268 and 265 CPU seconds
   in two runs, each started together with a run of the previous cells, which took 327 and 298 s on the
   shared machine. That is 11 to 18 % less (15 % over both pairs), about half of what merging every
   finger saved, with 8,707 accepted time points against 8,710. The trim search went through the same
   codes, and after the first clocks of start-up the residues stayed within 11 uV of the previous cells.
   Only tt was run for the whole stage.

Shorter PSRR run
   The PSRR fit took two ripple periods after dropping the first, so each run went on to 4.13 us. It now
   drops only the first residue after the onset, which was amplified before the ripple began, and fits the
   ten residues of exactly one period from there. Over one period the tone is orthogonal to the offset, and
   the drift term takes up what is left of the start-up. The onset stays at 1.2 us, and the run ends at
   2.23 us. A run at tt took 218 to 284 CPU seconds against 518 to 549 (samples 1 to 9, the clean-clone run
   of 52c3039 against ``signoff sim`` runs of the new deck, schematic with the extracted amplifiers), so
   the 16 samples of the row should take about 71 CPU minutes against 144.

   ==========  ================  ================
   Run         Old deck (dB)     New deck (dB)
   ==========  ================  ================
   nominal     75.18             75.39
   sample 1    75.64             77.80
   sample 2    76.07             78.19
   sample 3    75.14             75.43
   sample 4    74.69             72.86
   sample 5    77.34             76.54
   sample 6    73.06             73.14
   sample 7    75.55             75.21
   sample 8    74.74             75.46
   sample 9    71.33             71.60
   ==========  ================  ================

   The old deck's nominal figure comes from a dev run, a copy of the signoff netlist run in ngspice with
   ``ngbehavior=hsa``. Over their common span the dev runs here repeat the signoff waveforms exactly. The
   new deck repeats the first 2.23 us of the old one exactly too, so the clean-clone waveforms of all 16
   samples give the new figures. The worst is still sample 9, at 71.6 dB against 71.3, and the best
   78.2 dB (sample 2) against 78.8 (sample 11).

   To find the right figure we ran sample 9 with the ripple on to 7.1 us (dev run, same deck otherwise).
   Fitted over three periods from 3.2 us it gives 71.5 dB, between the old figure and the new one. In
   steady state the residues repeat every ripple period to within 0.1 uV, except single conversions that
   land about 4 uV off. Such a conversion weighs more in one period than in two, so one-period windows of
   the long run scatter with a standard deviation of 0.64 dB around 71.5 dB, and two-period windows with
   0.14 dB. That is the price of the shorter run, and it is small against the row's 25 dB of margin.

   The onset can't move much earlier. In a dev run of sample 9 with the ripple from 0.8 us, the residue
   still moved by 91 uV in the last clock before the onset (3.3 uV before 1.2 us), and the one-period fit
   gave 69.7 dB against 71.8 dB in the same run's later periods. The same drift probably moved the
   earlier fit, which started at the onset, from 70.9 to 68.0 dB when the onset came 0.3 us earlier.

Settling run in one analysis
   The settling bench ran the stage for 330 ns to measure the phase delays at the corner, reset, and ran
   the whole stage again from power-up with the clock's low time set for a 45 ns amplify phase. It now runs
   one transient. The clock starts with 90 ns periods (40 ns low), the delays are measured at the clocks
   at 330 and 370 ns, the analysis stops at 390 ns, ``alter`` gives every pulse source its new timing, and
   ``resume`` goes on to the 21st normal period and the four long ones. A run took 317 to 339 CPU seconds
   against 392 to 414 (clean-clone run of 52c3039 against ``signoff sim`` runs, schematic with the
   extracted amplifiers), 21.6 CPU minutes for the four corners against 27.0.

   A pulse source asks for its next edge as a breakpoint only when it reaches the breakpoint it asked for
   before. In a first version the clock started with 100 ns periods, so after the alter the input edges and
   the first long clock came before the breakpoints still pending from the old timing, and the analysis
   stepped over them (a small deck with the same sources had no time point within 0.5 ns of the new input
   edges). In that run the last normal residue at ff_hot moved by 10 uV (0.0014 % against 0.00017 %). With
   a starting low time below every measured one, each new edge comes after the pending breakpoint, and the
   deck stops with an error if the measured low time is shorter than the starting one. Measuring the delays
   at 240 and 280 ns, 40 ns after the supply ramp, left the amplify phase 10 ps long at ss_cold, where the
   bias was still settling, so the measurement moved two clocks later.

   ==========  ================  ================  ==================
   Corner      Old deck (%)      New deck (%)      Amplify phase (ns)
   ==========  ================  ================  ==================
   tt          0.00010681        0.00050533        45.002
   ss_cold     0.00013966        0.00017769        45.004
   ss_hot      0.0015685         0.0015898         45.000
   ff_hot      0.00016976        0.00050681        45.001
   ==========  ================  ================  ==================

   At ss_hot the figure comes from the settling itself (about 15 ppm). At the other corners the fast
   residues settle to within about 1 ppm, and single conversions land about 4.7 uV (6 ppm) further from
   zero than their neighbours, as in the PSRR run. Which conversions do so changes from run to run, in the
   old deck as well, and at tt and ff_hot such conversions are among the six that the post compares in the
   new runs. We have not found which part of the stage does it.

   The long reference periods stay at four. The first long residue of each sign still differs from the
   second by up to 9.6 uV (ff_hot), so the post needs the last two. On the clean-clone waveforms the live
   residue on CA was within 0.05 uV of its final value 200 ns into the long amplify phase at every corner,
   so a 200 ns long phase would serve as the reference as well. That was not tried.

Cutting what is simulated
   Since the numerical settings could not give more, the cost now comes out of what the benches simulate.
   Each lever was measured on its own at tt with ``/usr/bin/time`` or the decks' ``rusage``, against the
   circuit and benches before it (dev runs on the schematic with the extracted amplifiers, on a shared
   machine, so single CPU times scatter by about a tenth):

   ===================================  ==============================================  =========================================
   Lever                                Saving (dev runs at tt)                          What it did to the figures
   ===================================  ==============================================  =========================================
   a. comparison in two clocks          stage 1,019 to 884 s (-13 %), 54.5 clocks       cal_clocks 47 to 35; stage at tt code 16,
                                        instead of 64.5; comparator bench 186 to        -0.0032 to -0.0030 %; comparator at tt
                                        127 s (-31 %), 2.46 us instead of 3.26          +0.037 to +0.050 mV (bracket 62 uV)
   b. one power-up bench                the 12 common_mode runs, 27.1 CPU minutes in    common modes and memory read in the stage
                                        the run of 52c3039                              run (Common modes read in the stage)
   c. faults on short benches           trim fault: the model bench at four corners     trim_network_step_min -0.49 % at ss_cold
                                        (1,090 s of wall time at -j 2) to the coupling  under the fault, 0.0585 % without
                                        network alone, 4.4 s a corner
   d. shorter PSRR and settling runs    PSRR 422 to 270 s nominal, 16 samples about     PSRR worst 71.3 to 71.6 dB; settling at
                                        144 to 71 minutes; settling 27.0 to 21.6        tt 0.0001 to 0.0005 % (Shorter PSRR run,
                                        minutes over four corners                       Settling run in one analysis)
   e. clock generator                   20-clock stage 320 to 273 s (-15 %), time       gaps 1.14 to 1.62 ns against 0.73 to
                                        points -11 %, rejected -15 %                    1.37 (Sequential edges that set the
                                                                                        time step)
   f. wider extracted fingers           20-clock stage -18 % and -11 % in two pairs,    phase margins within 1.3 degrees, aux
                                        352 to 243 transistors                          gain 1.3 dB lower (Extracted fingers of
                                                                                        the amplifiers)
   ===================================  ==============================================  =========================================

   The fault in the Miller capacitor still reruns the loops bench, whose twelve AC analyses cover all four
   loops. A deck with the main loop alone would save a few CPU minutes a run and was not built.

   With every lever in, ``.ci/run`` on a clean clone of 19c227e took 328 CPU minutes (19,538 s user and
   140 s system) and 47 minutes on 8 cores, against 635 and 97 for 52c3039, and the faults took 181 s of
   wall time against 1,092. That is still about twice the 150 minutes that a 2-core machine needs. The
   stage bench takes 145 of them in its twelve runs, about 12 minutes a run, the PSRR bench 57 and the
   comparator bench 51. The run of a8346fc before it, the same circuits with the comparator bench on the old
   generator's phases and no phase rows, took 316 CPU minutes, so single runs scatter by a few percent. Ideal phases in the 20-clock cut still ran 44 % faster than the new clock
   generator, so most of its cost is the edges themselves, and the stage's twelve runs are set by the rows.

   Two figures moved more than the others in that run. The model's agreement with the transistors at tt
   went from 0.0082 to 0.0169 pp (limit 0.02), because the transistor gain error moved by about +0.008 pp at
   every code (+0.9671 % at code 0 against +0.9593 %), while the model stayed where it was. The new clock
   generator and the wider fingers came in together, and we have not split the shift between them. In the
   model records at ff_hot, 2 of the 1000 noisy calibrations ended three codes low (0.165 %), against none
   before (``signoff/pending``).

Common modes read in the stage
   The common modes after 23 clocks and the main amplifier's memory came from their own bench, which drove
   the signal path with ideal phases and references through 20 ohm. The stage bench runs from power-up at
   every corner and sample anyway, so it now reads them itself and the rows point at it. In the stage the
   auxiliary common mode at ff_hot was 11.35 mV against 9.8 mV in the old bench (dev run on the layout of
   8043edd, two-clock logic), over the 10 mV of its project row, and -8.2 mV at tt against -7.7. On the
   schematic of ``ota_aux`` the same reading in the old bench was -0.7 mV, so most of it came from the
   drawn cell's parasitics. The cell with wider fingers gave 7.2 mV at ff_hot in the stage (dev run). The
   dummy on ``cmctl`` moves it by about 6 mV a unit (schematic, old bench at ff_hot: -7.1 mV with two
   units, +4.3 mV with none), which is the knob if it moves again. The memory is now fitted over every
   residue of at least 0.2 V from clock 23 on, with a constant beside it, because under mismatch the main
   amplifier's own offset in the sample phase (1.9 mV in sample 4) read as memory in a single reading.

Calibration half a step low under comparator noise
   The tracking comparisons run half a step above their codes, and the logic latched the rounded mean of the
   codes. Without noise the walk alternates between the two codes either side of the threshold and the mean
   rounds to the nearest one. With noise the mean drifts towards the threshold's own code, so the result was
   floor(x) rather than round(x): in the logic bench's 28 noisy runs (0.75 steps rms) ten ended one step low
   and one a step high. Each comparison now counts as its code plus its decision, which is the code on the
   far side of the tested threshold, and the same runs gave three low and seven high, which 28 runs can't
   tell from no bias at all. The distribution over many seeds comes with the model's noisy calibration.
   Without noise both rules give the same code in every case of the logic bench's sweep, so the stage's
   co-simulation, which has no noise, is not moved by the change.

Trim range short at the low capacitance corner
   The first run of the model bench at every corner gave a trim range of 1.39 % at ff_hot against the
   1.5 % that the trim must cover, with steps from 0.045 % (ff_hot) to 0.057 % (ss_cold). The kit's MIM
   model widens every plate by an edge bias that moves by 0.095 um between the cap corners, which changes
   a 2 um unit by about 9 % and the 9.85 um and 16.28 um plates by 1 to 2 %. The array's weight is a unit
   over the shunt through a unit bridge, so the step followed the corner nearly twice. The shunt is now 14.46 um
   (about 430 fF instead of 540 fF), which gave steps of 0.052 % at ff_hot, 0.059 % at tt and 0.066 % at
   ss_cold and ranges from 1.62 % to 2.03 % (model bench, schematic of trim_coupling, dev runs at the four
   corners, and 1.62 % to 2.03 % at the seven crossed corners of ``corners/crossed.toml``). Building the
   shunt and Cf2 from the same unit would remove the spread, and was not tried.

Calibration one code high at ss_cold
   In the CI run of b432bd2 the stage at ss_cold latched code 17 with a gain error of -0.076 %, where code 16
   would have given about -0.011 % (one step is 0.066 % there), so the stretch row is missed at that corner.
   The trim code through the run shows why. The search ended at 15 and tracking then alternated between 16
   and 17, so the comparator saw the best code above 16.5 while the conversion puts it near 15.84. The
   calibration measurement therefore sits at least two thirds of a step, 0.043 % of the span or more, away
   from the conversion's span at ss_cold. At tt both agree (tracking between 15 and 16, -0.003 % at code
   16). With the earlier step of 0.057 % the run of e491653 ended at code 16 (-0.0074 %), which bounds the
   offset then to under 0.036 %, so it grew with the new shunt or lies close to both bounds.

   The network is not the cause. Read from the same waveforms, the spans that CA held during calibration
   gave +0.022 % at code 15, -0.045 % at code 16 and -0.112 % at code 17, and the live sums before p2e
   agreed within 0.002 %, yet the comparator decided "larger" at code 16. Its own bench gave an offset of
   0.066 mV at ss_cold (dev run), far below the 0.7 mV of span that this needs. We first suspected the
   instant of sampling in cycle B, where the top plates float and the bottom-plate selects open after p2
   falls, while the main output is already jumping (161 mV at ss_cold and 238 mV at tt at the middle of
   p2's edge). Reading ``ip/calcomp_preamp.sp`` again rules that out. The preamplifier's last storage
   capacitors are cut at every fall of p2e, and the latch fires in the p1 that follows cycle B, so the
   decision is frozen at cycle B's p2e while the outputs are still within 0.1 mV. The cause is therefore
   still open. Two candidates were read off waveforms of the clean-clone run of decc66d and ruled out. The
   auxiliary outputs at code 16 and ss_cold swing only +0.31 and -0.33 mV at plus and minus full scale
   (model bench's fixed-code run), so even a grossly wrong weight on CX could not move the decision by
   0.7 mV. The reference difference at every fall of p2e in the stage run at ss_cold is 0.79953 V during
   calibration and during the staircase alike, so the comparator's 2 vref does not droop. What was left
   was the comparator in the stage's own surroundings.

   The cause was the auto-zero short across the summing nodes, a transmission gate of 0.42 um a side
   (51 kohm at ss_cold). Each summing node carries about 340 fF. Cycle A starts with the main outputs
   slewing from their p1 short to minus full scale, which kicks the summing nodes through CMa, and that
   short needed 84 ns at ss_cold to settle them to 1e-4 (16 ns at tt, ``small_switches``). Part of the kick
   was therefore still stored when auto-zero released. Driven by the signal path (``calcomp``, next entry),
   the comparator with that short was off by -0.52 mV at ss_cold and by -0.017 mV at tt (dev runs), where its
   old bench gave 0.066 mV. The short is now 2/4 um, which settles in 9 ns at ss_cold. The bench then gives
   +0.084 mV at ss_cold, and the stage at ss_cold latches code 16 with -0.0095 % (dev run with 20 ohm references).

   We left the three shorts between the preamplifier stages at minimum size. Their nodes are smaller, and
   what they leave is divided by the gain in front of them. Widening them as well gave 0.016 mV at ss_cold
   against 0.047 mV, but 0.20 mV against 0.06 mV in one of six mismatch samples at tt, because their larger
   charge no longer cancels between the two sides (dev runs of ``calcomp``).

Comparator bench that saw only the static offset
   The first ``calcomp`` bench stepped ideal main outputs 0.3 ns after p2 rose, while the vcm ties were still
   closed, and held the auxiliary outputs still, so the short had nothing to settle. It measured 0.066 mV at
   ss_cold where the comparator in the stage was off by about 0.6 mV. The bench now runs the signal path,
   with both amplifiers and ideal phases, from power-up through calibration comparisons at trim code 16.
   Cycle A samples the crossed references, B the references straight and R strobes the latch, as the logic
   orders them, so every cycle A starts with the main amplifier slewing from the previous cycle. A small
   voltage in series with the references on the plus side shifts plus full scale, and a successive
   approximation of that shift over nine comparisons brings the span to the point where the decision
   turns. ``benches/calcomp_post.py`` reads the span that the comparator's capacitors take in cycles A and B,
   less 2 vref, and the offset is the middle of the tightest pair of opposite decisions.

   Two things in the first cut of this bench moved its figure. The first comparison after power-up ran
   while the common-mode loops settled, and its span was off by up to 1.3 mV (tt, one mismatch sample), so a
   wrong first decision sent the search out of its range. The first two comparisons are now left out. With
   the old short, the figure also depended on the path of the search (-0.52 mV at ss_cold with a first step
   of 0.6 mV and -0.41 mV with 1 mV), because a short that has not settled carries part of the previous
   cycles into the next store. The wider short removed that dependence (+0.084 and +0.075 mV at ss_cold, dev runs).

Calibration one code off behind a weak reference
   Every bench drove refp, refn and vcm through 20 ohm with 200 pF, and nothing stated what the stage needs
   from them. Through 50 ohm each, calibration latched code 15 with +0.057 % at tt and at ss_cold, where
   code 16 gives -0.003 % and -0.0095 % (stage bench, dev runs). In calibration the crossed references are
   the sampled input, while the DAC and the comparator take them in the amplify phase. They dip about 19 mV
   early in the sample phase and recover with the source's time constant on 200 pF, so at the end of the
   phase vref still lacks 16 uV at 30 ohm, 47 uV at 35 ohm, 103 uV at 40 ohm and 308 uV at 50 ohm (ss_cold).
   The half-step shift of the comparisons absorbs this up to 38 ohm at tt and ss_cold, and 40 ohm already
   failed at ss_cold. vcm alone through 1 kohm at ss_cold (300 ohm at tt) left code 16, so refp and refn set
   the limit. The datasheet now requires at most 35 ohm with at
   least 200 pF on each pin, and the stage and comparator benches run at 35 ohm.

Calibration one code off in one mismatch sample
   In the clean-clone runs of 52c3039 and of the same circuits before it, mismatch sample 1 at tt
   latched code 15 with +0.0405 %, where code 16 gives about -0.018 %: the nearest code is 16, and the
   calibrated error is just above half a trim step plus 0.01 % (about 0.039 %). The same sample latched
   code 15 with the references through 20 ohm (+0.0403 %) and 30 ohm (+0.0404 %) as through 35 ohm (stage
   bench, dev runs), so the reference requirement is not the cause. The stage's own zero of the gain error
   in this sample lies 0.31 of a trim step below code 16, so calibration erred by at least 0.19 step, about
   0.18 mV of the 1.6 V span. The comparator as the stage drives it, at tt over 16 mismatch samples of
   the comparator bench, is off by -0.11 to +0.17 mV (signed, clean-clone run of 52c3039), and the held residue weighs vm2 by
   about 3.4 % more than the comparator does, about 60 uV on the 1.9 mV by which vm2 differs between the
   two cycles. Mismatch samples of different decks are different draws, so the comparator bench cannot give
   the offset of this sample's comparator.

   Attempt 1: a wide short (2/4 um) for the first 17 ns of p2e (22 ns at ss_cold, from a 100 kohm and
   300 fF delay) and a minimum short to its fall, so that the minimum short shares out the wide one's
   charge. Over six mismatch samples at tt the comparator bench gave -0.23 to +0.06 mV, no narrower than
   before, and at ss_cold the minimum short left 37 uV across the summing nodes at the fall of p2e (0.085 mV
   offset against 0.053 mV). The offset under mismatch is therefore not the wide short's charge, and the
   change was not kept.

   Three more runs of the comparator bench at tt over 16 mismatch samples (dev runs, not kept) looked for
   the part that sets the spread. Each scaled one group of devices without changing their number or order,
   so each sample keeps its draws and moves only by the scaled group. Against the clean-clone run of
   52c3039 (signed offsets with a standard deviation of 0.100 mV over the samples, worst 0.17 mV):

   - Attempt 2, the latch's four input devices at four times the area (8/0.6 um): twelve samples moved by
     5 uV or less and four by 61 to 158 uV, against the search's 62 uV bracket (sd 0.103 mV, worst
     0.17 mV). The latch does not set the offset.
   - Attempt 3, the input and auxiliary selects at four times the width, over the first twelve samples
     (the run was stopped there): six moved by 3 uV or less and six by 49 to 221 uV in both directions (sd
     0.121 mV against 0.105 mV for the same twelve, worst 0.17 mV). The selects do not set it either.
   - A diagnostic run with the preamplifier's input devices and loads at four times the area (same
     currents and resistances), over 15 samples (the last was stopped), widened the spread to a standard
     deviation of 0.180 mV (worst 0.31 mV). The
     larger gates take a larger share of the 100 fF coupling capacitors, so each stage gains less, and the
     charge of the shorts and ties at the later stages' inputs counts for more at the comparator's input.

   What sets the spread is therefore inside the preamplifier: most likely the charge of its inter-stage
   shorts and vcm ties, which all open together at the fall of p2e, against a stage gain near 10 (the netlist's figure).
   Opening them in order from the input, each stage storing the step of the one before, would leave only
   the last one's charge, but each stage settles with about 7.5 ns (60 kohm on 125 fF), so that order
   needs some 20 ns a stage inside the 48 ns phase. The row stays in ``signoff/pending``.

   The new clock generator and the wider fingers changed the number of devices, and with it every
   mismatch draw. In the clean-clone run of 19c227e sample 5 latched code 16 with +0.0403 % where code 17
   gives about -0.018 %, the same kind of miss, and sample 4 latched code 15 with +0.0335 % where code 16
   is nearer, inside the bound. The comparator bench gave -0.17 to +0.24 mV over its 16 samples in that
   run (0.107 mV standard deviation), about the spread before, so the cause is unchanged.

Comparator search too narrow for the trim fault
   The planted trim fault halves the units of the trim's most significant bit, so at code 16 the span is
   about 8 mV short. The comparator bench, which the model bench also runs, searched only +-2 mV around the
   span at code 16, so under the fault every decision was high, the model bench stopped without its trim
   steps, and the fault went uncaught (clean-clone ``.ci/run`` before this change). A healthy stage is within about 1 mV there
   at every corner. The search now starts with an 8 mV step and runs nine comparisons, which reaches +-16 mV
   and ends with a 31 uV step, at a fifth more simulated time. Under the fault the model bench with this search
   (dev runs at the four corners) then gave trim_step_min of -0.42 to -0.49 % at the four corners.

Adder factor fitted on calibration conversions
   The stage bench fitted CA's held residue as the live sum plus k vm2 plus a step, over the conversions after
   start-up. In the calibration conversions vm2 follows the residue, so a small term in proportion to the
   residue (about -22 uV at full scale) landed in k. The CI run of d539a6c gave k = 0.017 at tt, while the
   model bench's fixed-code stage run, whose plus and minus full-scale pairs at codes 0, 16 and 31 keep the
   term out, gave 0.032. With 0.017 the model missed the transistors by 0.024 pp at code 0. Both benches now
   fit the term beside k and print it as ``adder_residue_uv``, and a fit in which vm2 follows the residue in
   every conversion fails instead of giving a k. At tt the stage bench now gives k = 0.0341 with -34.6 uV at
   full scale, and the fixed-code run k = 0.0329 with -23.1 uV, against 0.0324 with the old fit (dev runs of
   the stage and model benches). The model still takes k from its own fixed-code run. At ff_hot the new fit
   moved k from 0.032 to 0.040 (-81 uV at full scale), and the model's largest difference from the transistors
   there fell from 0.0077 to 0.0034 pp (clean-clone runs of cad8463 and 8dabcdd). The term itself is not in the
   model's equations.

Model against the transistors at tt
   The model bench's first full run at tt (dev run, both amplifiers extracted) gave the model 0.0084 pp below
   the transistors at code 0, 0.0082 pp at code 16 and 0.0073 pp at code 31, against the limit of 0.02 pp.
   The difference hardly moves with the code, so the trim, k and the loop gains are not its cause. It is a
   gain about 0.008 % higher in the transistors than in the equations, which no parameter of the model holds
   yet. The clean-clone run of decc66d gave the same 0.0084 pp at tt, and at the other corners, where the
   comparison gates nothing, the model differed by up to 0.011 pp (ss_cold, code 0), 0.0076 pp (ss_hot) and
   0.0077 pp (ff_hot). The fixed-code run itself scatters by up to 0.0014 pp at code 0 between blocks of conversions 20
   clocks apart (timestep scatter at reltol = 1e-3), and its start clock is the stage bench's start-up count
   plus two, which moved no figure by more than 0.001 pp against conversions 20 clocks later at tt and
   ss_cold.

Sub-ADC thresholds beyond vref/4
   The model's sub-ADC thresholds were the ladder's nominal +-0.2 V. The model bench now finds each
   comparator's threshold by a search of its input, the read strobe coming one clock after a decision on the
   other side (``benches/subadc_threshold.sp``). At tt they sit at +206.4 and -206.8 mV, and between 203.7
   and 210.4 mV in magnitude at the other corners (dev runs). The input and reference pairs share one tail,
   and their currents balance at exactly vref/4 only for square-law devices, so velocity saturation moves
   both thresholds outwards by about 3 %. That is far inside the vref/4 that the digital correction
   tolerates, so we left the comparator as it is.

Comparator noise above its kT/C
   The model's comparator noise was the sampled kT/C of the two summing nodes, about 0.5 mV at the span.
   A .noise run of the preamplifier on its input capacitors in cycle B (``benches/calcomp_noise.sp``),
   weighed by 2 (1 - cos 2 pi f T) for the store in cycle A and the compare 100 ns later, adds 0.63 mV at tt
   and 0.48 to 0.81 mV at the other corners (dev runs), so a decision carries 0.67 to 0.99 mV in all. About
   85 % of the preamplifier's noise power comes from the first stage's input pair, which runs at 10 uA a side
   in weak inversion and sees the span attenuated 3.4 times by the input capacitors. The latch's own noise is
   divided by the preamplifier's gain of about 470 and is left out. The weight swings with a 10 MHz period,
   and a sweep of 20 points a decade gave 6 % less at tt than one of 200, which the bench now uses.

   In the clean-clone run of 8dabcdd the comparator noise came to 0.65 mV (ss_cold) to 1.02 mV (ff_hot), and
   the model's noisy calibration over 1000 seeds a corner (``make records`` on that run) widened to a sigma of
   0.028 % to 0.038 %, against 0.019 % to 0.030 % with the kT/C alone. At ff_hot two seeds latched a code three
   steps from the nearest one and ended above 0.15 % (0.167 % at worst), against none before. A quieter
   first stage is the first fix to try, since its input pair sets most of the noise. Narrowing the
   preamplifier's bandwidth (about 50 MHz at the latch input) would help too, as long as the latch input
   still settles before p2e falls. More tracking comparisons would also help, once a comparison takes two
   clocks instead of three. None of these has been tried yet.
