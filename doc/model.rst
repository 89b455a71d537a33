Model
=====

The stage model (``model/residue_model.sv``) is a real-number SystemVerilog description of the residue stage,
written as its equations. Its parameters come from block runs at one corner, so the same model stands for the
stage at every corner. It converts once at every falling clock edge, which is the end of the sample phase.
We use it for what a transistor transient can't do in CI time. It drives a 10-bit pipeline with ideal later
stages (``model/pipeline.sv``) for the linearity and the spectrum, and it runs the start-up calibration with
``cal_ctrl`` and the estimated noise over many seeds. Every figure it gives is a model figure.

Equations
---------

Voltages are differential, and d is the sub-ADC code (-1, 0 or +1).

- Sub-ADC: d = +1 above ``subadc_high``, -1 below ``subadc_low``, 0 in between. The thresholds include the
  comparator offsets.
- Sampled input: vs = vin + n. The noise n is gaussian with the rms of ``input_noise_v``, one draw per
  conversion.
- Network outputs: v1 = (1 + ratio_main) vs - ratio_main d vref and v2 = (1 + ratio_aux) vs - ratio_aux d vref.
- Loop error: e = 1 / (1 + T) + T / (1 + T) exp(-2 pi f_u t_a), the static error plus single-pole settling up
  to the fall of p2e (t_a is ``amplify_s``, f_u the loop's unity-gain frequency).
- Main output: vm1 = v1 (1 - e1). Auxiliary output: vm2 = (v2 - c vm1) (1 - e2), where c = Cc / Cf2 at the
  trim code.
- Held residue: r = vm1 + (1 + k) vm2 + hold_step_v. CA gives the auxiliary output the extra weight k.
- Calibration comparator: cmp = (wB - wA - 2 vref + comparator_offset_v + noise) > 0, where w = vm1 + vm2 is
  the weighed sum at minus full scale (wA, cycle A) and at plus full scale (wB, cycle B). The comparator
  leaves k out because its capacitors weigh both outputs alike.

Gain error is the span of the held residue at plus and minus full scale (d forced to +1 and -1, no noise)
against 2 vref. The ratios and the hold step drop out of it, and with c = 1 + delta it is exactly

   e1 (k - e2 (1 + k)) - delta (1 + k) (1 - e1) (1 - e2),

which is the product-of-errors prediction -delta (1 + k) (1 - e1) (1 - e2) + e1 (k - e2) up to the term
e1 e2 k. For example, with the loop gains of 2700 and 224 of the example parameter file below, e1 is
0.037 % and e2 is 0.44 %. Code 0 (c = 0.9921) then gives +0.800 %.

In calibration (``cal`` high) the input is -vref with d = -1 when ``plus`` is low, and +vref with d = +1 when
it is high, and c comes from ``coupling_cal``, which includes the half-weight unit. The comparator acts on
the same falling edges and control levels as ``model/calibration_path.sv``. Cycle A stores when ``cal`` and
``az_en`` are high with ``plus`` low, and cycle B is taken when ``cal`` and ``plus`` are high. The latch fires
2 ns after the rising edge of a clock with ``strobe_en`` high, which is the next cycle A or the last clock of
calibration, and ``cal_ctrl`` passes its decision to the trim within that clock. A strobe without both
cycles since the last one, or a cycle B on another code than its cycle A, gives an unknown decision, and
unknown controls give a residue that is not a number, so a sequence fault can't pass as a plausible code.

Parameter file
--------------

The model reads the file named by ``+parameters=PATH``, one name and its values a line, in SI units. Text
after ``#`` is a comment. Every name below must be present exactly once. An unknown or repeated name, a
missing name, a wrong count of values, a value that is not a plain decimal number, or a value the equations
can't take (vref, loop gains, unity-gain frequencies or ``amplify_s`` not positive, negative noise,
``subadc_low`` not below ``subadc_high``) stops the run with ``$fatal``. No name has a default.

.. list-table::
   :header-rows: 1

   * - Name
     - Values
     - Meaning
   * - ``vref``
     - 1
     - differential reference, full scale is +-vref (V)
   * - ``ratio_main``, ``ratio_aux``
     - 1 each
     - Cs1/Cf1 and Cs2/Cf2
   * - ``loop_gain_main``, ``loop_gain_aux``
     - 1 each
     - low-frequency loop gains T1 and T2
   * - ``ugf_main_hz``, ``ugf_aux_hz``
     - 1 each
     - loop unity-gain frequencies (Hz)
   * - ``amplify_s``
     - 1
     - amplify phase up to the fall of p2e (s)
   * - ``adder_k``
     - 1
     - extra weight of the auxiliary output on CA
   * - ``hold_step_v``
     - 1
     - step on the held residue when CA opens (V)
   * - ``coupling``
     - 32
     - c = Cc/Cf2 at codes 0 to 31 in conversion
   * - ``coupling_cal``
     - 32
     - c at codes 0 to 31 with the half-weight unit in, during calibration
   * - ``subadc_low``, ``subadc_high``
     - 1 each
     - sub-ADC thresholds at the input, offsets included (V)
   * - ``comparator_offset_v``
     - 1
     - calibration comparator offset referred to the residue, signed (V)
   * - ``comparator_noise_v``
     - 1
     - its noise per decision, rms, referred to the residue (V)
   * - ``input_noise_v``
     - 1
     - stage noise per conversion, rms, input-referred (V)

The noise draws come from ``$dist_normal`` with fixed seeds. Nearby seeds give nearly equal first draws in
that generator, so each seed is scrambled first, and the stage and the comparator get separate streams.

Pipeline
--------

The pipeline has the stage model as its first stage, seven ideal 1.5-bit stages (thresholds at +-vref/4, gain
exactly 2) and an ideal 2-bit flash (thresholds at -vref/2, 0 and +vref/2). The later stages take the held
residue at the rising edge, so a code leaves one clock after its sample. Digital correction adds the stage
codes d + 1 with a one-bit overlap. Stage i (1 to 8) weighs 2^(9 - i), and the flash code (0 to 3) weighs 1,
which gives 0 to 1023 over +-vref and clips beyond. Because of the overlap, sub-ADC offsets up to vref/4 cost
nothing, while a stage gain error g moves the code by -256 g LSB wherever d changes. For example, the untrimmed
-1.04 % at code 31 of the example file leaves codes 383, 384, 639 and 640 missing.

Benches
-------

Every bench is compiled with ``iverilog -g2012 -Wall`` and run with ``vvp -n``. ``scripts/model_run.py``
does both in a run folder and reads the output. Any failed compile or run, or any missing or garbled line,
raises an exception.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Plusargs
     - Output
   * - ``tb/model_gain_tb.sv``
     - ``parameters``, ``codes`` (for example ``0,16,31``, every code by default)
     - ``code C gain_error_pct G`` for each code, then ``loop_error main E1 aux E2``
   * - ``tb/model_calibration_tb.sv``
     - ``parameters``, ``seeds`` (1000), ``noise`` (1)
     - ``noiseless code C gain_error_pct G clocks N``, ``nearest code C gain_error_pct G``, then
       ``seed S code C gain_error_pct G clocks N`` for seeds 1 to N
   * - ``tb/pipeline_sine_tb.sv``
     - ``parameters``, ``output``, ``samples`` (4096), ``cycles``, ``code`` (16), ``seed`` (1), ``noise`` (1)
     - code file with the header ``samples N cycles M bits 10``
   * - ``tb/pipeline_ramp_tb.sv``
     - ``parameters``, ``output``, ``per_code`` (16), ``overrange`` (8), ``code`` (16), ``seed`` (1),
       ``noise`` (1)
     - code file with the header ``samples N bits 10``

The gain bench takes the span from two clocked conversions at each code and stops if it differs from the
model's own ``gain_error_pct`` function. The calibration bench resets ``cal_ctrl`` for every seed, a quarter
period after a rising edge as in the logic bench, and counts the rising edges from the release up to the one
that raises done. It gives the gain error at the latched code without noise. Noise is on in every conversion
and every decision unless ``+noise=0``. The noiseless run comes first, and the nearest code is the one with
the smallest gain error.

The sine runs at 10 MS/s with M cycles in N samples. M is odd and coprime to N, the largest such count
below 0.498 N by default (2039 for 4096 samples, 4.978 MHz). The amplitude is 0.5 dB below full scale, with
no offset. The ramp runs from ``overrange`` codes below -vref to as many above +vref with ``per_code``
samples in every LSB. Each sample sits in the middle of its sub-step, so an ideal converter gives exactly
``per_code`` samples in each inner code.

From the command line:

.. code-block:: sh

   python3 scripts/model_run.py gain PARAMS --codes 0,16,31
   python3 scripts/model_run.py calibrate PARAMS --seeds 1000 [--no-noise]
   python3 scripts/model_run.py sine PARAMS --code 16 --samples 4096 --seed 1
   python3 scripts/model_run.py ramp PARAMS --code 16 --per-code 16
   python3 scripts/spectrum.py CODES.txt
   python3 scripts/linearity.py CODES.txt

Measurements
------------

``scripts/spectrum.py`` takes the FFT of the record with a rectangular window and no averaging. The
fundamental is bin M, and the noise and distortion are every other bin up to Nyquist except DC, with the
Nyquist bin counted once. SNDR is the ratio of the two, SFDR is the fundamental against the largest other
bin, and ENOB is (SNDR - 1.76) / 6.02 without a correction for the level. A record is rejected unless it
holds exactly N codes within the bits, M is coprime to N and below N/2, the largest line is bin M, and both
bins beside it are at least 40 dB below it. A tone 0.01 bin off coherence leaks about -40 dBc into them.

``scripts/linearity.py`` builds the code histogram of the ramp. The end codes only collect the overrange and
must both be hit. The mean count of the inner codes is one LSB, DNL is each inner code's count against it,
and the INL of the edge into code k is the sum of the DNL of codes 1 to k - 1, which is the endpoint line.
Codes with no sample are listed as missing.

Results
-------

With an ideal first stage (loop gains and unity-gain frequencies of 1e12, c = 1, k = 0, no noise and no
hold step, ``tests/cases/model/ideal.txt``) the pipeline is an ideal 10-bit quantizer. The ramp gives
exactly 16 samples in every inner code, so DNL and INL are 0, and moving the sub-ADC thresholds to -0.35 V
and +0.05 V changes nothing. The 4096-sample sine gives an SNDR of 61.45 dB against 61.46 dB for an ideal
10-bit quantizer at -0.5 dBFS, with an SFDR of 79.2 dB.

The example parameter file (``tests/cases/model/example.txt``) has c = 0.9921 + 0.000585 i at code i and
the half-weight unit adds 0.0002925 in calibration. It is a test input, not a corner's parameters.

.. list-table::
   :header-rows: 1

   * - Example file
     - Figure
   * - gain error at codes 0, 16 and 31, untrimmed
     - +0.8001 %, -0.1473 %, -1.0355 %
   * - gain error at codes 13 and 14
     - +0.0303 %, -0.0289 %
   * - noiseless calibration and nearest code
     - 14 and 14, 35 clocks
   * - calibration with 217 uV of stage noise, 1000 seeds
     - code 13 in 313, 14 in 681, 15 in 6, mean gain error magnitude 0.030 %, worst 0.088 %
   * - sine SNDR near Nyquist at codes 14 and 16, with noise
     - 60.5 dB and 60.1 dB

``tests/test_model_sv.py`` holds the tests of the model, the benches and the scripts. It compares the gain
error with the formula above for three parameter sets (among them one with a large e1 k, one with a negative
k and unsettled main loop, and ratios other than one), and the noiseless calibration code with a prediction
for comparator offsets of either sign. It also checks the ideal pipeline, the input-referred noise through
the SNDR, and that bad parameter files, records and outputs fail.
