Design review
=============

The review of the plan ("Design review of the plan") searched the plan of laypix and of the
pixel CSA for failing cases. It worked from the kit's models and rules without any layout (its
first part on the first-cut schematic with ideal bias references), so its figures are its own and
none of them is post-layout. Every fix it asks for is now in the plan.

Each table gives the failing case of a finding, its severity as the review classes it, the fix or
the reason for none, and the test or run that covers it. Tests run with ``make test``, which also
runs ``make check-layout`` on every swept cell. A part that is not built yet carries the rule it
must meet, and the row of ``signoff/pending`` that keeps the case open is named where there is
one. The CSA's simulated figures below come from ``signoff run signoff/csa.toml`` on the
schematic, because the CSA layout is not built yet.

First review
------------

Findings R1 to R9 come from the section "Serious" of "Design review of the plan", and R10 and R11
from its section "Minor". What the review lists under "Found sound" needs no row.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - R1
     - The follower ``Msf`` and its current source ``Msb`` drawn as one stack share one n-well.
       With the well on ``out``, the source of ``Msb`` is forward-biased and the pixel draws 4.6
       to 7.5 uA (ff, 85 C). With the well on VDD, LVS fails, and a matching netlist loses about
       16 % of follower gain (1 ke gain 18.5 uV/e at sf_low, 85 C).
     - serious
     - ``Msf`` is a lone device in its own n-well tied to ``out``, spaced from the VDD well, and
       ``Msb`` sits in the VDD well. The stack generator draws such a well with ``well="own"``.
     - On the schematic, ``tests/test_csa_sizing.py::test_follower_sits_in_its_own_well`` and
       ``signoff run signoff/csa.toml`` (noise bench ``idd_ua``, worst 3.78 uA at ff_high, 85 C,
       and inject bench, least 21.1 uV/e at sf_low, 85 C). The own well is tested by
       ``tests/test_stack.py::test_own_well_has_its_tap_without_implant``. LVS of the CSA with
       bulk terminals is not yet built (pending rows ``csa:spec:supply_current`` and
       ``csa:spec:charge_gain``).
   * - R2
     - The first cut gives 122 to 126 e at 85 C in every corner. The input's unshaped white noise,
       about sqrt(kT gamma Ct Cf / Co) / q, does not depend on gm, and the current sources and
       the bias cell's references were under-budgeted (Mp1 54 e and its reference 48 e at tt).
     - serious
     - ``laypix/csa/sizing.py`` budgets every device with the unshaped formulas and adds the
       core-node MIM ``Cc``. The bias cell decouples each bias line with about 1 pF of MIM.
     - ``make sizing`` prints each device's share, and
       ``tests/test_csa_sizing.py::test_input_noise_floor_matches_kt_cf`` and
       ``tests/test_csa_sizing.py::test_bias_decoupling_is_about_one_picofarad`` test the budget.
       ``signoff run signoff/csa.toml``, noise bench, prints each device's share at every corner
       through ``benches/noise_shares.py`` (``tests/test_noise_shares.py``), worst ENC 110.7 e
       at sf_low, 85 C. The layout part is not yet built (pending row ``csa:spec:enc``).
   * - R3
     - Because the white term does not depend on gm, cutting the input's W to a quarter (4 um to
       1 um) raises ENC by only 21 to 24 % (115 to 143 e at tt). The fault is caught only while
       the worst-corner ENC is above about 97 e.
     - serious
     - The design is not made noisier to catch it. The sizing prints the quarter-W ENC beside the
       nominal one at every corner, and a fault that is not caught stays in ``signoff/pending``
       as a listed miss with both figures.
     - ``make sizing`` (column ``enc W/4``) and
       ``tests/test_csa_sizing.py::test_quarter_width_input_is_noisier``. The hand budget of
       ``make sizing`` gives at most 94.4 e with the quarter-W input (ff_high, 85 C), so only the
       noise bench on a patched copy can show the catch. That planted fault is not yet built and
       is held open by the pending row ``csa:spec:charge_gain``.
   * - R4
     - ``Mf`` at W 0.15, L 2 um has about 11 mV of threshold sigma with its replicas. In 200
       samples at 1 nA, 23 to 27 shift by more than 20 mV at 85 C and at -40 C, and several do
       not return within 6 us. The diode-connected replica has only 34 mV across it at ff, 85 C,
       so ``Mf`` saturates at 4.7 nA instead of 3 nA.
     - serious
     - K = 4, with ``Mf`` and its replica at W 0.5 um and L 4 um. A level shift holds the
       replica's drain at least 150 mV above its source, and two binding mismatch rows (shift
       and return, 40 samples each) are in the specification.
     - ``tests/test_csa_sizing.py::test_feedback_ratio_is_k`` and
       ``tests/test_csa_sizing.py::test_level_shift_holds_the_replica_drain_150_mv_up`` (every
       process at 85 C). The mismatch rows run in ``signoff run signoff/csa.toml`` (leak and
       recover benches), and ``make mc`` runs them on 500 samples at tt. The leak sweep to 6 nA
       at ff_high, 85 C has not been run, and the layout part is not yet built (pending rows
       ``csa:spec:baseline_shift_mismatch`` and ``csa:spec:return_mismatch``).
   * - R5
     - A 1:1 mirror with one finger a unit lays out as dummy, reference, output, dummy, with
       centroids one pitch apart. A 1:3 mirror at one finger is 2/3 of a pitch off.
     - serious
     - The mirror's row reads the same from either end, which an odd ratio allows only at an
       even finger count. A mirror with an odd ratio and an odd finger count is refused.
     - ``tests/test_mirror.py::test_odd_ratio_at_one_finger_is_refused``,
       ``tests/test_mirror.py::test_odd_ratio_at_two_fingers_is_drawn`` and
       ``tests/test_mirror.py::test_sequences_read_the_same_from_either_end``.
       ``tests/test_centroid.py`` passes centroids 5 nm apart, fails them 6 nm apart and passes
       every swept mirror, and ``make check-layout`` checks centroid coincidence on every swept
       cell.
   * - R6
     - KLayout's MOS extractor names source and drain by geometry, so in a shared-diffusion row
       half the fingers come out with their drain on the common source. A check that groups
       fingers by drain net then fails a correct O R R O mirror.
     - serious
     - Each finger joins the group of whichever of its two diffusion nets is not the common
       source or tail.
     - ``tests/test_centroid.py`` (an O R R O mirror on shared diffusion passes and fails with R
       moved by two grid units, and every swept mirror and pair passes), and
       ``make check-layout``.
   * - R7
     - The kit's n-well tap draws no implant, so a per-layer ring check that asks for one fails
       every n-well ring. A check on merged layers passes a 1 um Activ gap under unbroken
       Metal1.
     - serious
     - Closure is checked layer by layer. A p+ ring must close on Activ, pSD and Metal1. An
       n-well ring must close on Activ and Metal1 with no pSD on its Activ, and its NWell must be
       one hole-free polygon over the ring and everything inside it. pSD and Metal1 are judged
       where the Activ band lies, because Metal1 straps to the dummies close loops of their own
       (in a MIM array with dummies, round every unit).
     - ``tests/test_rings.py`` (an Activ-only, a pSD-only and a Metal1-only gap, 5 nm and 1 um
       wide, a Metal1-only gap on a MIM array with dummies, an NWell that leaves a PMOS uncovered
       and a pSD patch on an n-well ring each fail, and every swept ring passes). ``make check-layout`` checks ring closure on every swept cell, and the planted
       fault ``tests/faults/ring_open.patch`` in ``signoff run signoff/primitives.toml`` must
       make it fail and print the ring's name.
   * - R8
     - The nmos PCell called through klayout.db draws no source or drain contacts at W of
       0.155, 0.165 or 0.255 um and raises no error, so LVS fails or a swept size is lost
       silently.
     - serious
     - Widths under 0.3 um are rounded to 10 nm, and a template refuses a device whose source or
       drain has no contact.
     - ``tests/test_tech.py::test_every_width_under_0u3_draws_contacts_once_rounded`` (nmos and
       pmos, 0.15 to 0.30 um in 5 nm steps) and
       ``tests/test_tech.py::test_unrounded_width_without_contacts_is_refused``. LVS of
       ``ring_p_nlv`` and ``ring_n_plv`` at W 0.16 um in
       ``signoff run signoff/primitives.toml``.
   * - R9
     - A 2 mA column holds about 570 CSAs, and a 1 us transient costs about 1 s per CSA. One
       column run takes about 10 minutes, and the column rows at 15 corner points take hours.
     - serious
     - In CI one extracted CSA sits on the extracted LDO and the rest of the column is a bench
       load drawing the measured static and hit currents. The full column runs from a make
       target outside CI.
     - Not yet built, because the LDO does not exist (pending row ``ldo:*``). The reduced column
       must then agree with a 64-CSA run at tt within 5 %, and ``signoff run signoff/ldo.toml``
       must be timed on 2 cores.
   * - R10
     - An ideal leakage source has no shot noise, which leaves out about 15 e at 1 nA and 85 C.
     - minor
     - The detector in every CSA bench is a reverse-biased diode carrying the set leakage, and
       the noise bench runs at 0 and 1 nA.
     - ``tests/test_csa_benches.py::test_shares_are_rf_and_the_detector`` (the diode's share
       against the hand value at 0 and 1 nA), and the noise bench in
       ``signoff run signoff/csa.toml`` on the schematic. The layout part is not yet built
       (pending row ``csa:spec:enc``).
   * - R11
     - The first cut measured the return to 10 mV, while the specification reads 1 % of the
       step (about 3 mV at 10 ke). This adds about 0.1 us and still passes.
     - minor
     - The recover bench measures to 1 % of the step. Nothing else changes, although the 10 ke
       step compresses by about 5 % at ss_low, -40 C.
     - ``tests/test_csa_benches.py::test_return_at_a_constant_discharge`` and
       ``tests/test_csa_benches.py::test_return_is_the_last_fall_into_the_band`` (the hand
       return to 1 % of the step), and the recover bench in ``signoff run signoff/csa.toml``,
       worst 0.78 us at ss_low, 27 C. The layout part is not yet built (pending row
       ``csa:spec:return_to_baseline``).

Second review
-------------

Cases 1 to 5 are S1 to S5 of the section "Second review of the plan" of "Design review of the
plan". They were found by reading the plan and the specification, and they keep their numbers
here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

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
     - Every CSA bench feeds the bias cell's foot 20 mV wider than the pixel on both rails
       (``vddf`` and ``gndf``). The bias cell's group part sits on the pixel's own rails, so
       ``vfb`` is made against the pixel's ground.
     - ``signoff run signoff/csa.toml``, all four benches and both mismatch rows (worst shift
       10.6 mV, and 13.7 mV over 40 samples), and ``make mc``, on the schematic.
       ``tests/test_csa_benches.py::test_shift_is_leakage_times_rf`` checks that the leak bench
       puts the foot's ground 20 mV below the pixel's. The layout part is not yet built (pending
       rows ``csa:spec:baseline_shift`` and ``csa:spec:baseline_shift_mismatch``).
   * - 2
     - The ENC row divides by the small-signal gain, but a 1 ke hit saturates Mf and gives about
       5 % more gain, so ENC reads about 5 % low.
     - serious
     - The noise bench takes its gain from a 50 e injection at the same leakage, and prints
       ``enc_e`` only where a 25 e injection gives the same gain within 1 %.
     - ``tests/test_csa_benches.py::test_gain_moving_with_charge_withholds_enc`` (1.1 % either
       way) and ``tests/test_csa_benches.py::test_gain_just_inside_one_percent_divides_enc_by_the_larger_gain``
       (0.9 %), and the noise bench in ``signoff run signoff/csa.toml`` on the schematic. The
       layout part is not yet built (pending row ``csa:spec:enc``).
   * - 3
     - The column's supply capacitance (about 20 pF for 570 pixels) moves the LDO's output pole
       from 1.6 MHz to 80 kHz at zero load, so the bench's 60 degrees become about 16.
     - serious
     - Not built yet. Every LDO bench must load the output with the full column's extracted
       supply capacitance, at zero load too, and the loop must also run with the smallest column
       capacitance.
     - Not yet built (pending row ``ldo:spec:phase_margin``).
   * - 4
     - The LDO has no voltage reference. An ideal bench source hides the reference's error,
       supply sensitivity, current and start-up, and 4 % of reference error with 1.5 % of
       offset gives 1.134 V, under the CSA's 1.14 V corner.
     - serious
     - Not built yet. The LDO must hold a kit-device reference inside its 50 uA, or define a
       ``vref`` pin whose tolerance, noise and start-up limits every LDO bench applies.
     - Not yet built (pending row ``ldo:reference``).
   * - 5
     - The error figures of the primitive benches have only a ``max``. A signed error of -5 %
       on a 1:8 mirror, or -3 mV of pair offset, would pass.
     - serious
     - The mirror, pair and MIM benches print ``ratio_error_pct``, ``offset_mv`` and
       ``cap_error_pct`` as magnitudes.
     - ``tests/test_mirror_bench.py::test_ideal_mirrors_read_their_offset`` (1.1 % high and low
       both read 1.1), ``tests/test_pair_bench.py::test_ideal_pairs_read_their_offset_as_a_magnitude``
       (0.49 and 0.51 mV either way) and
       ``tests/test_mim_bench.py::test_stand_ins_read_their_error_as_a_magnitude`` (5.1 % either
       way).

Blocks from primitives
----------------------

Findings B1 to B5 come from the section "Review of blocks from primitives" of "Design review of
the plan". They are faults between the parts of a block assembled from primitives, so most of
them wait for the CSA layout, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - B1
     - An end dummy on the ``in`` diffusion of ``Mf`` (W 0.5, L 4), gate and far side grounded,
       carries 62 pA at tt, 27 C and 2.15 nA at ff, 85 C, which gives 24 mV of shift from 0 to
       1 nA there. The dummy is not in the schematic, so LVS fails.
     - serious
     - A dummy sits on its own Activ with every terminal on the bulk net.
     - In the primitives, ``tests/test_stack.py::test_equal_widths_share_one_active`` (end
       dummies on their own Activ), ``tests/test_pair.py::test_no_dummy_activ_touches_a_signal_finger``,
       ``tests/test_mirror.py::test_no_dummy_shares_activ_with_a_signal_finger``
       and LVS of every swept cell in ``signoff run signoff/primitives.toml``. The leak bench
       and LVS of the CSA layout are not yet built (pending row ``csa:spec:baseline_shift``).
   * - B2
     - With ``ring=False`` the pmos PCell draws only 0.31 um of NWell around its Activ, so PMOS
       devices are islands in the ring's hole, closer than 1.8 um (NW.b1) to it, with floating
       bulks in LVS. Filling the NWell ties them, but a ring check that wants one hole in NWell
       then fails a correct ring.
     - serious
     - NWell is filled over the ring's whole inside and checked as one hole-free polygon that
       covers every PMOS. A well of its own (the follower's) draws its own n-tap and keeps
       1.8 um from other wells.
     - ``tests/test_ring.py::test_n_ring_draws_well_over_its_inside_and_no_implant``,
       ``tests/test_rings.py`` (an NWell that leaves a PMOS uncovered fails) and
       ``make check-layout``. ``tests/test_stack.py::test_own_well_has_its_tap_without_implant``
       and ``tests/test_stack.py::test_own_well_pmos_keeps_its_spacing_beside_a_ring_well_stack``
       test the own well. DRC of the CSA is not yet built.
   * - B3
     - The same 2 mA drops 20 mV on VDD too, so a per-pixel replica fed from a PMOS reference
       sits at 1.3 nA low 3-sigma (44 mV shift). A per-pixel input-node copy small enough for
       0.5 uA has 8.3 mV of threshold sigma against 3.6 mV for ``Min`` (1.7 nA, 28 mV).
     - serious
     - Both rails drop 20 mV in every CSA bench, and bias currents go up the column from
       high-impedance sources at the foot. One input-node copy at the size of ``Min``
       (``Rin``) serves about 8 pixels.
     - ``signoff run signoff/csa.toml``, all four benches with both drops and the two mismatch
       rows, and ``make mc``, on the schematic. The bias cell layout and the pixel tile, which
       share ``Rin`` among pixels, are not yet built (the ``csa:spec`` rows of the pending list and
       ``pixel_tile:*``).
   * - B4
     - Metal5 enclosure and MIM spacing merge bottom plates closer than 1.41 um. A 3 x 3 array
       of 5.3 fF units with grounded dummy tops hangs 42 fF on the bottom net of Cf and raises
       ENC from about 103 to 146 e. With the dummy tops on the bottom net, 0.2 to 0.4 fF appears
       across Cf (4 to 8 % of gain against a 9 % margin).
     - serious
     - Cf and Cc have no dummies, and ``in`` is on the top plate of Cf. Dummy units elsewhere
       have their own plates on ``b``, and coupling from ``in`` to ``core`` and ``out`` outside
       Cf must stay under 0.25 fF.
     - ``tests/test_csa_sizing.py::test_feedback_capacitor_has_in_on_its_top_plate``,
       ``tests/test_mim.py::test_dummies_sit_on_their_own_metal5``,
       ``tests/test_mim.py::test_dummy_metal5_just_inside_the_gap_is_caught`` and
       ``tests/test_mim.py::test_array_without_dummies_has_only_its_units``. LVS and the extracted
       coupling of the CSA are not yet built (pending rows ``csa:spec:enc`` and
       ``csa:spec:charge_gain``).
   * - B5
     - The design bbox of laygo2 0.6.9 is the union of its instances only, and the nmos PCell's
       bbox is its Activ in x. Two W 0.5, L 4 primitives placed by bbox merge Activ (Act.b
       0.21 um) and touch poly ends (Gat.b 0.18 um), and straps beyond the bbox can touch a
       ring's Metal1.
     - serious
     - Not built yet. A template's bbox must hold every drawn shape grown by half the spacing
       rule of its layer.
     - Not yet built. The templates carry the PCell's own bbox
       (``tests/test_tech.py::test_template_bbox_is_the_pcells``), and DRC of two primitives
       abutted in x and in y comes with the CSA layout.

The same section closes with three minor points. Magic's IHP extraction gives no NWell junction
capacitance, so the follower's well on ``out`` and the VDD wells are missing from the rise time
and from the column's capacitance. Where a figure depends on them, the well diode must be added
from the drawn area, which is not yet built. Cf and Cc fit in 20 x 25 um only over the
transistors, and the stretch rows ``cell_width`` and ``cell_height`` judge this once the CSA
layout exists. The quarter-W input fault moves the input's rest point by about 50 mV. ``Rin``
has its own entry with the size of ``Min`` in ``laypix/csa/sizing.yaml``, so the planted fault
must change both entries, or it is caught by a broken run rather than by noise.
