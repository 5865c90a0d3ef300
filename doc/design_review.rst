Design review
=============

This table follows the cases found against the plan after its first review. Each row names the
failing case, its severity, the fix or the reason for none, and the test or run that covers it. A
part that is not built yet carries the rule it must meet, and its case stands in
``signoff/pending`` until the part exists. The findings R1 to R11 of the first review get their
rows with the primitives' own layout checks.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - 1
     - One bias cell at the foot of a 14 mm column. About 20 mV of ground drop in the far pixel
       takes that much gate drive from Mf, and at 85 C its low 3-sigma saturation current falls
       from 2.2 nA to about 1.3 nA, so 1 nA of leakage moves the baseline by about 43 mV.
     - serious
     - Not built yet. The CSA benches must put the column's ground drop between ``csa`` and
       ``csa_bias``, and ``vfb`` must be made against the ground of the pixel or of a small
       group of pixels.
     - pending row ``csa:rail_drop``
   * - 2
     - The ENC row divides by the small-signal gain, but a 1 ke hit saturates Mf and gives about
       5 % more gain, so ENC reads about 5 % low.
     - serious
     - Not built yet. The noise bench must take its gain from an injection small against Ut
       (50 e) at the same leakage, and show that half that charge gives the same gain.
     - pending row ``csa:spec:enc``
   * - 3
     - The column's supply capacitance (about 20 pF for 570 pixels) moves the LDO's output pole
       from 1.6 MHz to 80 kHz at zero load, so the bench's 60 degrees become about 16.
     - serious
     - Not built yet. Every LDO bench must load the output with the full column's extracted
       supply capacitance, at zero load too, and the loop must also run with the smallest column
       capacitance.
     - pending row ``ldo:spec:phase_margin``
   * - 4
     - The LDO has no voltage reference. An ideal bench source hides the reference's error,
       supply sensitivity, current and start-up, and 4 % of reference error with 1.5 % of
       offset gives 1.134 V, under the CSA's 1.14 V corner.
     - serious
     - Not built yet. The LDO must hold a kit-device reference inside its 50 uA, or define a
       ``vref`` pin whose tolerance, noise and start-up limits every LDO bench applies.
     - pending row ``ldo:reference``
   * - 5
     - The error figures of the primitive benches have only a ``max``. A signed error of -5 %
       on a 1:8 mirror, or -3 mV of pair offset, would pass.
     - serious
     - The mirror bench prints ``ratio_error_pct`` as a magnitude. The pair and MIM benches,
       not built yet, must print ``offset_mv`` and ``cap_error_pct`` as magnitudes too.
     - ``tests/test_mirror_bench.py`` (an error 1.1 % high and 1.1 % low both read 1.1);
       pending rows ``primitives:spec:pair_offset`` and ``primitives:spec:mim_capacitance``
