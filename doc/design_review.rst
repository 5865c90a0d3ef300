Design review
=============

The review of the plan ("Design review of the plan") searched the plan of laypix and of the
pixel CSA for failing cases in several rounds. It worked from the kit's models and rules without
any layout. Its first rounds read the plan and simulated the first-cut schematic with ideal bias
references, and its later rounds simulated the sized CSA and read its revised benches. Its figures
are therefore its own, and none of them is post-layout. Every fix it asks for is now in the plan.

Each table gives the failing case of a finding, its severity as the review classes it, the fix or
the reason for none, and the test or run that covers it. Tests run with ``make test``, which also
runs ``make check-layout`` on every swept cell. A part that is not built yet carries the rule it
must meet, and the row of ``signoff/pending`` that keeps the case open is named where there is
one. The CSA layout is not built yet, so the CSA's simulated figures below come from the run of
``signoff run signoff/csa.toml`` of 2026-12-21 on commit abf62b5, on the schematics of ``csa``,
``csa_bias`` and ``csa_group``. Each is the worst over the five corners at -40, 27 and 85 C, both
leakages and every injected charge, or over 40 mismatch samples where a row names samples. The
hand figures come from ``make sizing``.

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
       ``signoff run signoff/csa.toml`` (noise bench ``idd_ua``, worst 3.42 uA at ff_high, 85 C
       in the near pixel, and inject bench, least 21.50 uV/e at sf_low, 85 C, 200 e). The own
       well is tested by
       ``tests/test_stack.py::test_own_well_has_its_tap_without_implant``. LVS of the CSA with
       bulk terminals is not yet built (pending rows ``csa:spec:supply_current`` and
       ``csa:spec:charge_gain``).
   * - R2
     - The first cut gives 122 to 126 e at 85 C in every corner. The input's unshaped white noise,
       about sqrt(kT gamma Ct Cf / Co) / q, does not depend on gm, and the current sources and
       the bias cell's references were under-budgeted (Mp1 54 e and its reference 48 e at tt).
     - serious
     - ``laypix/csa/sizing.py`` budgets every device with the unshaped formulas and adds the
       core-node MIM ``Cc``. The group part decouples ``vcp`` with 600 fF, ``vbn`` with 216 fF
       and ``vbls`` with 96 fF of MIM to ground, and ``vbp`` with 216 fF and a PMOS gate to VDD,
       within the group's MIM budget (E4).
     - ``make sizing`` prints each device's share at tt, 27 C, and
       ``tests/test_csa_sizing.py::test_input_noise_floor_matches_kt_cf`` and
       ``tests/test_csa_sizing.py::test_leakage_share_matches_kt_cf_leak_over_headroom`` test the
       budget. ``tests/test_csa_sizing.py::test_group_decoupling_sits_on_its_lines`` places each
       line's capacitor. ``signoff run signoff/csa.toml``, noise bench, prints each device's share
       at every corner through ``benches/noise_shares.py`` (``tests/test_noise_shares.py``), worst
       ENC 108.9 e at sf_low, 85 C, 1 nA. The layout part is not yet built (pending row
       ``csa:spec:enc``).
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
       ``make sizing`` gives at most 91.5 e with the quarter-W input (ff_high, 85 C), so only the
       noise bench on a patched copy can show the catch. The nominal worst ENC of
       ``signoff run signoff/csa.toml`` is 108.9 e (sf_low, 85 C, 1 nA), above the review's
       97 e. That planted fault is not yet built and is held open by the pending row
       ``csa:spec:charge_gain``.
   * - R4
     - ``Mf`` at W 0.15, L 2 um has about 11 mV of threshold sigma with its replicas. In 200
       samples at 1 nA, 23 to 27 shift by more than 20 mV at 85 C and at -40 C, and several do
       not return within 6 us. The diode-connected replica has only 34 mV across it at ff, 85 C,
       so ``Mf`` saturates at 4.7 nA instead of 3 nA.
     - serious
     - Each pixel holds a replica ``Mfr`` of two fingers of ``Mf``'s unit (two series units of
       W 1 um and L 4 um, so k = 1/2) with its gate on ``vfb`` and its source on ``in``. The
       pixel's PMOS ``Mr`` feeds it 2 nA, so ``Mf`` saturates at 1 nA, the specification's
       feedback current. The replica pushes its 2 nA into ``in``, which leaves ``Mf`` 3 nA less
       the leakage to spare at rest (2 nA at 1 nA). A level shift (``Mls`` and ``Mld`` over
       their sink ``Msk``, G2) holds the replica's drain at least 150 mV above its source, and
       two binding mismatch rows (shift and return, 40 samples each) are in the specification.
     - ``tests/test_csa_sizing.py::test_feedback_and_replica_are_of_one_unit``,
       ``tests/test_csa_sizing.py::test_k_must_be_the_squares_of_mf_over_mfr``,
       ``tests/test_csa_sizing.py::test_mismatch_shift_and_return_match_hand_values`` and
       ``tests/test_csa_sizing.py::test_level_shift_holds_the_replica_drain_150_mv_up`` (every
       process at 85 C). In ``signoff run signoff/csa.toml`` the leak bench holds the replica's
       drain at least 211 mV up (ff_high, 85 C), and the mismatch rows give at most 14.55 mV of
       shift (tt, 85 C) and 1.09 us of return (tt, -40 C). ``make mc`` runs them on 500 samples
       at ss_low and sf_low, -40 and 85 C. The leak sweep to 6 nA at ff_high, 85 C has not been
       run, and the layout part is not yet built (pending rows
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
       against the hand value at 0 and 1 nA),
       ``tests/test_csa_sizing.py::test_leakage_share_matches_kt_cf_leak_over_headroom`` (the
       budget's leakage share), and the noise bench in ``signoff run signoff/csa.toml`` on the
       schematic, worst ENC 108.9 e at sf_low, 85 C with 1 nA. The layout part is not yet built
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
       worst 1.14 us at ss_low, 85 C. The layout part is not yet built (pending row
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
     - Every CSA bench feeds the foot part ``csa_bias`` from ``{vdd}`` and 0, and the far pixel
       20 mV inside each rail (C4), with its group part half a group nearer the foot (G3). The
       group part sits on the pixels' rails, and ``vfb`` is made in each pixel against its own
       ``in`` (B3), so the drop takes no gate drive from ``Mf``.
     - ``signoff run signoff/csa.toml``, all five benches and the mismatch rows (worst shift
       13.87 mV at ss_low, 85 C, and 14.55 mV over 40 samples at tt, 85 C), and ``make mc``, on
       the schematic. ``tests/test_csa_benches.py::test_supply_current_is_the_load_with_its_sign``
       checks that the far pixel sits on 1.16 V of the foot's 1.2 V, and
       ``tests/test_csa_benches.py::test_shift_is_leakage_times_rf`` reads the baseline on the
       pixel's ground. The layout part is not yet built (pending rows ``csa:spec:baseline_shift``
       and ``csa:spec:baseline_shift_mismatch``).
   * - 2
     - The ENC row divides by the small-signal gain, but a 1 ke hit saturates Mf and gives about
       5 % more gain, so ENC reads about 5 % low.
     - serious
     - The noise bench takes its gain from a 50 e injection at the same leakage, and prints
       ``enc_e`` only where a 25 e injection gives the same gain within 1 %.
     - ``tests/test_csa_benches.py::test_gain_moving_with_charge_withholds_enc`` (1.1 % either
       way) and ``tests/test_csa_benches.py::test_gain_just_inside_one_percent_divides_enc_by_the_larger_gain``
       (0.9 %), and the noise bench in ``signoff run signoff/csa.toml`` on the schematic, which
       printed ENC at all 30 corner, temperature and leakage points (worst 108.9 e at sf_low,
       85 C, 1 nA). The supply bench divides by the 50 e gain of its own deck as well
       (``tests/test_csa_benches.py::test_supply_gain_is_q_over_cf``). The layout part is not yet
       built (pending row ``csa:spec:enc``).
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
the plan". They are faults between the parts of a block assembled from primitives. The block
composition (``laypix.block``) is built and proved on three small swept blocks, and the CSA
layout, where most of these faults would show, is not built yet.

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
       and LVS of every swept cell in ``signoff run signoff/primitives.toml``, the three blocks
       included, whose schematics list each member's dummies. The leak bench and LVS of the CSA
       layout are not yet built (pending row ``csa:spec:baseline_shift``).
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
       test the own well. A block's n-well ring fills its NWell over its whole inside
       (``laypix.block.Block.ring``), and ``make check-layout`` judges each ring of
       ``block_mirror_nlv_r2_stack_plv_s2`` round its own group
       (``tests/test_rings.py::test_block_group_outside_its_ring_fails``). DRC and LVS of the
       blocks pass in ``signoff run signoff/primitives.toml``. DRC of the CSA is not yet built.
   * - B3
     - The same 2 mA drops 20 mV on VDD too, so a per-pixel replica fed from a PMOS reference
       sits at 1.3 nA low 3-sigma (44 mV shift). A per-pixel input-node copy small enough for
       0.5 uA has 8.3 mV of threshold sigma against 3.6 mV for ``Min`` (1.7 nA, 28 mV).
     - serious
     - Both rails drop 20 mV to the far pixel in every CSA bench, and bias currents go up the
       column from thick-oxide NMOS sinks in the foot to the group part, which turns them into
       lines on the pixels' rails. No copy of the input node is left. The reference of ``Mf`` is
       made in each pixel against its own ``in`` by the replica ``Mfr`` (R4), fed by ``Mr``,
       whose gate comes from a diode of seven units of ``Mr`` in the group part.
     - ``signoff run signoff/csa.toml``, all five benches with both drops and the mismatch rows
       (14.55 mV and 1.09 us over 40 samples), and ``make mc``, on the schematic.
       ``tests/test_csa_sizing.py::test_feedback_and_replica_are_of_one_unit`` (both
       sources on ``in``) and
       ``tests/test_csa_sizing.py::test_mismatch_shift_and_return_match_hand_values`` (the spread
       of Isat from ``Mf`` against ``Mfr`` and ``Mr`` against its diode). The layouts of
       ``csa``, ``csa_bias`` and ``csa_group`` and the pixel tile are not yet built (the
       ``csa:spec`` rows of the pending list and ``pixel_tile:*``).
   * - B4
     - Metal5 enclosure and MIM spacing merge bottom plates closer than 1.41 um. A 3 x 3 array
       of 5.3 fF units with grounded dummy tops hangs 42 fF on the bottom net of Cf and raises
       ENC from about 103 to 146 e. With the dummy tops on the bottom net, 0.2 to 0.4 fF appears
       across Cf (4 to 8 % of gain against a 9 % margin).
     - serious
     - Cf and Cc have no dummies, and ``in`` is on the top plate of Cf. Dummy units elsewhere
       have their own plates on ``b``, and coupling from ``in`` to ``core`` and ``out`` outside
       Cf must stay under 0.05 fF (C2 lowered it from 0.25 fF).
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
     - ``Built.template()`` gives each primitive a bbox that holds every drawn shape, PCells
       included, grown by half the spacing rule of its layer, and a block places primitives by
       these bboxes.
     - ``tests/test_block.py::test_abutted_templates_keep_every_spacing`` (the edge layer at
       exactly its rule, Activ 0.21 um in x and Metal1 0.18 um in y) and
       ``tests/test_block.py::test_five_nm_closer_breaks_the_edge_layers_spacing``. DRC of
       ``abut_x_nlv_w0p5_l4`` (two W 0.5, L 4 devices abutted in x) and
       ``abut_y_plv_r1_cascode`` (a mirror and a cascode abutted in y) in ``signoff run
       signoff/primitives.toml``.

The same section closes with three minor points. Magic's IHP extraction gives no NWell junction
capacitance, so the follower's well on ``out`` and the VDD wells are missing from the rise time
and from the column's capacitance. Where a figure depends on them, the well diode must be added
from the drawn area, which is not yet built. Cf and Cc fit in 20 x 25 um only over the
transistors, and the stretch rows ``cell_width`` and ``cell_height`` judge this once the CSA
layout exists. The quarter-W input fault moves the input's rest point by about 50 mV. No copy of
the input node exists any more, because the reference of ``Mf`` is made against the pixel's own
``in``, so the reference follows the moved rest point and the planted fault changes only the
entry of ``Min`` in ``laypix/csa/sizing.yaml``.

Review of the sized CSA
-----------------------

Findings C1 to C5 come from the section "Review of the sized CSA" of "Design review of the
plan". That round simulated the sized CSA on its schematic at the 15 corner and temperature
points, with a loop-gain probe, a supply step, added parasitics and up to 1000 mismatch samples.
What it found sound (the phase margin, the bias loops and power-up from zero) needs no row.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - C1
     - The gain row was measured from 1 ke up. At rest ``Mf`` conducts about Isat / Ut, which
       discharges Cf during the rise, so at sf_low, 85 C the gain is 21.08 uV/e at 1 ke and
       20.49 uV/e at 200 e. Over 48 mismatch samples the least gain is 20.02 uV/e at 1 ke and
       19.41 uV/e at 200 e, and about 4 % of pixels fall under 20 uV/e at 500 e.
     - serious
     - The inject bench adds 200 and 500 e to 1, 2, 5 and 10 ke, at 0 and 1 nA. The gain row is
       also held in 40 mismatch samples (E3).
     - ``tests/test_csa_benches.py::test_gain_is_q_over_cf_at_every_injection`` reads the gain
       at all six charges and both leakages. In ``signoff run signoff/csa.toml`` the least gain
       is 21.50 uV/e (sf_low, 85 C, 200 e), and 20.99 uV/e over 40 samples (sf_low, 85 C,
       sample 37, 200 e). ``make mc`` runs the inject bench on 500 samples, and its figures are
       in the CSA's design guide. The layout part is not yet built (pending rows
       ``csa:spec:charge_gain`` and ``csa:spec:charge_gain_mismatch``).
   * - C2
     - Cf's extracted excess (2.45 % on the swept 1.8 um unit) with 0.25 fF from ``in`` to
       ``core`` gives 20.07 uV/e at 1 ke and 19.55 uV/e at 200 e at sf_low, 85 C. With 3 fF more
       on ``in``, 2 fF on ``core`` and 5 fF of follower well on ``out``, the gain falls to 19.68
       and 19.15 uV/e. Coupling costs about 12 % of gain per fF, so the 0.25 fF allowance of B4
       is larger than the gain margin.
     - serious
     - ``in`` runs under the plate of Cf, and its coupling to ``core`` and ``out`` outside Cf is
       held under 0.05 fF. Cf is drawn so that it holds 5 fF together with the extracted
       coupling and fringe.
     - On the schematic, ``tests/test_csa_sizing.py::test_feedback_capacitor_has_in_on_its_top_plate``.
       The layout of ``csa``, the extracted comparison at tt and the gain row after extraction
       are not yet built (pending row ``csa:spec:charge_gain``).
   * - C3
     - ``vcp`` was decoupled to VDD, so ``fold`` followed VDD and the gate-drain overlap of
       ``Min`` (2.6 fF) pushed charge into the loop. A 10 mV droop with a 1 to 30 ns edge gives
       7.1 to 7.8 mV at ``out`` (about 360 e) at tt and sf_low, 85 C, and an 18 mV droop would
       fire a whole column at a 6-sigma threshold.
     - serious
     - ``vcp`` is decoupled to ground by ``Cvcp`` (600 fF in the group part), and its diode
       ``Dcp`` is narrow and long, so its gate couples little to VDD. The supply bench steps the
       far pixel's supply down 10 mV in 1, 10 and 30 ns and prints the largest output move in
       electrons (``edge_e``).
     - ``tests/test_csa_sizing.py::test_group_decoupling_sits_on_its_lines`` (``Cvcp`` from
       ``vcp`` to ``vss``),
       ``tests/test_csa_benches.py::test_supply_edge_is_the_coupled_charge`` (a coupling of
       either sign) and
       ``tests/test_csa_benches.py::test_supply_edge_takes_the_larger_excursion_with_its_sign``
       (an undershoot just inside and just past 100 e). The supply bench in
       ``signoff run signoff/csa.toml`` gives at most 42.8 e (ss_low, 85 C) against the 100 e of
       the stretch row ``supply_edge``. The figure after extraction waits for the CSA layout,
       which the ``csa:spec`` rows of the pending list hold open.
   * - C4
     - The regulator holds the corner's supply at the foot, so the far pixel sees 1.10 V at a
       1.14 V corner, while the benches gave the pixel 1.14 V and the foot 1.18 V. At 1.10 V,
       ss_low, -40 C, the 10 ke gain falls from 23.3 to 22.0 uV/e (20.9 uV/e with the parasitics
       of C2), ``out`` peaks 28 to 45 mV under VDD with ``Msb`` in triode, and the 1 nA
       reference keeps 58 mV of room, where a PMOS mirror delivers 0.948 nA.
     - serious
     - Every CSA bench feeds the foot part ``csa_bias`` from ``{vdd}`` and 0, and the far pixel
       with its group part ``csa_group`` 20 mV inside each rail. The noise bench adds a near
       pixel for the supply current (E1). ``ibias`` and ``ifb`` reach the foot through PMOS
       mirrors of kit devices fed by ideal currents, and the foot must leave each of them at
       least 300 mV of room. The foot's mirrors are thick-oxide NMOS, whose current hardly
       moves with drain voltage.
     - ``tests/test_csa_sizing.py::test_ports_are_what_the_benches_instantiate`` (each of the
       five benches holds all three cells),
       ``tests/test_csa_sizing.py::test_schematics_hold_kit_devices_only`` (a foot of thick-oxide
       NMOS only), ``tests/test_csa_benches.py::test_supply_current_is_the_load_with_its_sign``
       (the far pixel on 1.16 V of a 1.2 V foot) and
       ``tests/test_csa_benches.py::test_shift_is_leakage_times_rf`` (each reference's room
       against the foot's supply). In ``signoff run signoff/csa.toml`` every binding row is met
       on these rails, and the leak bench gives at least 461 mV of room for ``ibias`` and 540 mV
       for ``ifb`` (ss_low, -40 C).
       ``tests/test_csa_sizing.py::test_references_keep_300_mv_of_room_when_cold`` holds both
       rooms to 300 mV at every corner at -40 C, where the foot's diodes take the most gate
       voltage. The layouts of the three cells are not yet built (the ``csa:spec`` rows of the
       pending list).
   * - C5
     - Return time goes as 1 / (Isat - leakage), so its spread is skewed. 40 samples at tt reach
       1.20 us and 1000 samples at ss_low, -40 C reach 2.35 us, and a log-normal fit crosses
       2.5 us at about 3.3 sigma and a 20 mV shift at about 3.6 sigma. The offset between
       ``Min`` and its copy ``Rin`` (4.0 mV sigma) explains 87 % of the variance of ln Isat. The
       supply current has 85 nA of sigma at ff_high, 85 C.
     - serious
     - The reference of ``Mf`` is made in each pixel against its own ``in`` (B3), which takes the
       offset of an input-node copy out of Isat. ``make mc`` runs 500 samples of the inject,
       leak and recover benches at ss_low and sf_low, -40 and 85 C.
     - ``tests/test_csa_sizing.py::test_mismatch_shift_and_return_match_hand_values`` (the hand
       spread of ln Isat from ``Mf`` against ``Mfr`` and ``Mr`` against its diode). Over 40
       samples in ``signoff run signoff/csa.toml`` the worst shift is 14.55 mV (tt, 85 C) and the
       worst return 1.09 us (tt, -40 C). ``make mc`` prints its summary through
       ``laypix/csa/mc.py`` (``tests/test_csa_mc.py::test_well_formed_file_gives_the_worked_figures``),
       and its figures are in the CSA's design guide. Its run of 2026-12-21 on this schematic
       (500 samples at each of ss_low and sf_low, -40 and 85 C) finds the greatest shift
       15.18 mV (ss_low, 85 C, sample 168) and the greatest return 1.33 us (ss_low, -40 C,
       sample 168), the sample that
       ``tests/test_csa_sizing.py::test_slowest_sample_returns_within_the_limit`` draws. The
       baseline sigma over 40 samples in ``signoff run signoff/csa.toml``, 6.32 mV (tt, 85 C),
       misses the stretch limit of 5 mV and stays open as ``csa-stretch:baseline_sigma``. No
       row samples the supply current. The layout part is not yet built (pending rows
       ``csa:spec:baseline_shift_mismatch`` and ``csa:spec:return_mismatch``).

Random draw of primitive sizes
------------------------------

Findings D1 to D3 come from the section "Random draw of primitive sizes" of "Design review of
the plan". Twenty sizes outside the swept set were drawn at random and run through DRC and LVS,
and garbled parameters each gave a clear error. The review gives these findings no severity.
Each failing case is now a cell of the swept set, signed off with the rest in the run named in
the user guide of the primitives ("Sign-off results", commit e3e423a). ``make draw SEED=N``
repeats such a draw as a score outside CI (user guide of the primitives, "Random draws of
sizes").

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - D1
     - A length or MIM side that is an odd multiple of 5 nm is refused. A p lv pair at W 2.885
       and L 2.475 um and a MIM of 1.14 x 4.965 um fail with "shape (...) is off the 5 nm grid",
       which names no parameter. Gate contacts are centred on the gate and MIM straps at half the
       plate, which lands 2.5 nm off the grid.
     - not classed
     - Every size on the 5 nm grid builds: the gate contact and the MIM straps sit on the grid
       point just left of or below an off-grid middle, the same in every finger and unit. A
       refused size names its parameter and why (``stage 2: pmosHV: L 0.395 um is under the
       kit's minimum 0.4 um``, ``unit l 1.135 um is under the kit's minimum MIM side``,
       ``fingers 3 with ratio 5: ...``).
     - Swept cells ``pair_plv_w2p885_l2p475_f2``, ``stack_nlv_s2_w1_l0p495``,
       ``stack_phv_own_w4p33_l3p025_w1p445_l1p7``, ``mim_w1p14_l4p965_r1c1_d`` and
       ``mim_w1p775_r2c2_d`` (DRC, LVS, extraction and benches);
       ``tests/test_sizes.py`` (every family at an odd-5-nm length or side, every shape on the
       grid, the pair's centroids, refused sizes naming their parameter). A 2 x 2 array of the
       1.14 x 4.965 um unit builds clean but adds 6.3 % between its plates, over the 5 % of
       ``mim_capacitance``: a listed miss,
       ``tests/test_mim_extracted.py::test_narrow_unit_array_keeps_its_wiring_share``.
   * - D2
     - A p lv mirror at W 0.15 and L 0.13 um, ratio 6 and 5 fingers, has 67 Metal1 spacing
       errors (M1.b, 0.18 um). The gate bar runs under every source and drain strip, 145 nm from
       them at W 0.15 um.
     - not classed
     - Below a finger narrower than 0.3 um the gate contact is lowered until its Metal1 keeps
       M1.b from the source and drain strips, its poly reaching up to the gate, so a gate bar
       of mirror, pair or stack keeps it too.
     - Swept cell ``mirror_plv_w0p15_l0p13_r6_f5`` (DRC clean, ratio error at most 0.0214 %);
       ``tests/test_sizes.py::test_gate_contact_keeps_metal1_space_from_the_strips`` (n and p lv,
       W 0.15 to 0.3 um) and ``test_narrow_mirror_gate_bar_keeps_metal1_space``. The same case
       on commit 6f43ab6 gave the 67 M1.b errors again, and a narrow n lv pair 16.
   * - D3
     - A p hv stack in its own n-well (4.33/3.025 and 1.445/1.7 um, built at lengths raised by
       5 nm) fails NW.e1 (0.62 um) at the n-tap, because the NWell grows by 0.24 um round it even
       under ThickGateOx.
     - not classed
     - In an hv stack the NWell encloses the own well's tap by NW.e1 (0.62 um); the hv PCells
       draw their NWell to NW.c1 themselves.
     - Swept cell ``stack_phv_own_w4p33_l3p025_w1p445_l1p7`` at the review's own sizes (DRC
       clean); ``tests/test_sizes.py::test_hv_own_well_encloses_its_tap_by_nw_e1`` beside
       ``test_lv_own_well_keeps_its_tap_enclosure``. The case at 3.03 um on commit 6f43ab6 failed
       NW.e1 again.

Review of the revised benches
-----------------------------

Findings E1 to E5 come from the section "Review of the revised benches" of "Design review of the
plan". That round read the benches and the design as revised for C1 to C5, with hand figures.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - E1
     - With one bias cell per bench, a near pixel biased from the far group's lines gets 20 mV
       more Vsg on ``Mp1`` and ``Msb``, which is 15 to 19 % more current and about 4.4 uA at
       ff_high, 85 C. With the whole cell on the foot's rails, the far pixel repeats case 1 of
       the second review.
     - serious
     - The far pixel has its group part on its own rails. The noise bench holds a near pixel
       with a second group part and foot share on the foot's rails, and prints ``idd_ua`` for
       both pixels.
     - ``tests/test_csa_benches.py::test_supply_current_is_the_load_with_its_sign`` (at the load
       just past the limit, 4.07 uA in the near pixel and 3.93 uA in the far one) and
       ``tests/test_csa_benches.py::test_noise_reader_keeps_far_before_near``. In
       ``signoff run signoff/csa.toml`` the supply current is at most 3.42 uA (ff_high, 85 C,
       near pixel). The layout part is not yet built (pending row ``csa:spec:supply_current``).
   * - E2
     - The supply bench stepped only VDD. A column current step lifts the far ground as much as
       it drops VDD, and a ground step moves ``in`` against the detector's capacitance (about
       620 e per mV at 100 fF), which a VDD-only bench never shows.
     - serious
     - The supply bench also steps the far ground up 1 mV, with the detector's capacitance on
       the sensor's bias node, and prints ``ground_edge_e``, which must match Cd times the
       step. ``edge_e`` is divided by the 50 e gain of the same deck.
     - ``tests/test_csa_benches.py::test_ground_edge_is_the_detector_charge`` ((Cdet + Ctest)
       x 1 mV, and a coupling capacitor that joins it) and
       ``tests/test_csa_benches.py::test_supply_gain_is_q_over_cf``. In
       ``signoff run signoff/csa.toml`` the supply bench gives ``ground_edge_e`` of 696 to 722 e
       over the corners with the column's wires, 6 to 10 % above (Cdet + Ctest) x 1 mV / q
       (656 e). No row judges it, because it is the figure from which the column's ground
       impedance is budgeted.
   * - E3
     - Signoff samples at the typical corner unless a row names its corners, but the gain's
       tail of C1 is at sf_low, 85 C (19.41 uV/e), and ``make mc`` ran no inject bench.
     - serious
     - The locked row ``charge_gain_mismatch`` names sf_low and ss_low at 85 C, and
       ``make mc`` runs the inject bench too.
     - ``signoff run signoff/csa.toml``, least 20.99 uV/e over 40 samples (sf_low, 85 C,
       sample 37, 200 e). ``make mc`` runs the inject, leak and recover benches on 500 samples at
       ss_low and sf_low, -40 and 85 C, and ``laypix/csa/mc.py`` takes the least gain of each
       sample (``tests/test_csa_mc.py::test_values_in_either_order_give_the_same_figures`` and
       ``tests/test_csa_mc.py::test_exactly_the_asked_count_passes_and_one_more_fails``). The
       layout part is not yet built (pending row ``csa:spec:charge_gain_mismatch``).
   * - E4
     - The input-node copy and the group's references drew 3.3 to 7.7 uA per 8 pixels, which
       takes the column to 2.2 to 2.5 mA against the regulator's 2 mA. Seven 1 pF lines per 8
       pixels need about 580 um2 of MIM per pixel.
     - serious
     - The group part stays within 0.2 uA and 50 um2 of MIM per pixel. These and a drop of at
       most 1 mV from the group part to its farthest pixel (G3) set the group's size. The
       column's current stays within 2 mA, and the far pixel's rails are taken at that current.
     - ``make sizing`` prints the column's budget, which is 16 pixels a group, 0.035 uA and
       46.6 um2 of MIM per pixel, 0.57 mV from the group part to its farthest pixel and 565
       pixels per column within 2 mA.
       ``tests/test_csa_sizing.py::test_column_budget_of_the_committed_sizing`` and
       ``tests/test_csa_sizing.py::test_pixels_per_column_matches_hand_value`` hold these
       figures, and ``tests/test_csa_sizing.py::test_group_budget_just_past_its_limit_fails``
       (current and MIM) and
       ``tests/test_csa_sizing.py::test_drop_to_the_farthest_pixel_just_past_its_budget_fails``
       refuse a sizing just past each budget. The group's layout is not yet built (the
       ``csa:spec`` rows of the pending list and ``pixel_tile:*``).
   * - E5
     - An inject run took about 30 s on one thread, so 80 gain samples take 20 minutes on 2
       cores, and the CSA sign-off grows to about 43 minutes and CI to about 74 against 60.
     - serious
     - Transients end soon after what they measure, and ``.ci/run`` is timed on 2 cores
       whenever a bench, a sample row or a fault is added.
     - The inject bench's transients end 140 ns after the step (``benches/inject.sp``). ``.ci/run``
       on a clean clone of commit 078b8cb, pinned to 2 cores (``taskset -c 0,1``) with nothing
       else running, took 35 minutes with the column's wires of G1 in every bench, the supply bench
       stepping both ways and the ``startup`` bench of G4. The CSA's sign-off took 30 of them.

Review of the sized CSA at its limits
-------------------------------------

Findings G1 to G4 come from the section "Review of the sized CSA at its limits" of "Design review
of the plan". That round ran one-change copies of the benches on the sized schematic, with the
column's wires lumped from the kit's extraction deck. G2 and G3 are fixed in the pixel and its
benches, G1 and G4 in the group part, the foot and the benches, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - G1
     - Every bench joins the foot's sinks straight to the group's diodes, so the current lines
       have no wire. With 1 pF of wire to ground on ``vbp``, a 10 mV supply step at ss_low,
       85 C moves the output by 693 to 716 e, a pulse shaped like a hit.
     - serious
     - Each current line reaches its diode through a cascode at the group's end, and every
       bench lumps each line's wire from the column's length.
     - ``make sizing`` gives each line 1006.5 fF (565 pixels of 25 um, 71.26 aF/um of minimum
       Metal3 from the kit's Magic extraction rules), and
       ``tests/test_csa_sizing.py::test_wire_figure_agrees_with_the_kit_stack`` compares the
       per-um figure with an area-and-fringe hand figure from the kit's interconnect stack (68.4
       aF/um). ``tests/test_csa_benches.py::test_every_bench_has_the_column_wires_and_feeds``
       holds every deck's wires to the sizing. The ``vbp``, ``vbsf`` and ``vbfb`` lines reach
       their diodes through the cascodes ``Kbp``, ``Kbsf`` and ``Kbfb``, gated from the foot's
       ``ibias`` node. The supply bench steps the far pixel's supply down and up by 10 mV, and
       ``signoff run signoff/csa.toml`` gives at most 42.8 e (ss_low, 85 C, a rise in 1 ns), which
       meets the stretch row ``supply_edge``. The same bench on a copy of the group with the
       cascodes shorted gives 823 to 876 e (design guide of the CSA, "The column's lines").
   * - G2
     - ``fmid`` sat one Vgs of ``Mfr`` and one of ``Mls`` above ``in``, which left ``Mr`` 61 mV
       from source to drain at ss_low, -40 C and 35.6 mV in the worst of 330 samples. ``Mr``
       left saturation, and sample 329 of ``make mc`` at ss_low, -40 C returned in 2.56 us.
     - serious
     - The shift from ``fmid`` to ``vfb`` is the difference of two gate-source voltages of NMOS
       devices of one width on one source node (``Mls`` at a high current density, ``Mld`` at a
       low one), so it follows Ut and not the threshold. The leak bench prints ``mr_room_mv``,
       ``replica_vds_mv`` and ``level_shift_mv``.
     - ``signoff run signoff/csa.toml`` leaves ``Mr`` at least 350.3 mV (ss_low, -40 C) and the
       replica 210.7 mV (ff_high, 85 C), and ``python -m laypix.csa.room``, run by ``make
       signoff``, holds both in every leak run of the sign-off (``tests/test_csa_room.py``). The
       shift spreads by 11.4 mV over the corners at -40 C
       (``tests/test_csa_sizing.py::test_level_shift_follows_temperature_and_not_the_corner``),
       ``tests/test_csa_sizing.py::test_reference_source_keeps_100_mv_of_room_when_cold`` holds
       ``Mr``'s room at every corner, and
       ``tests/test_csa_sizing.py::test_reference_figures_agree_with_the_hand_figures`` compares
       the three figures with ``make sizing``.
       ``tests/test_csa_sizing.py::test_slowest_sample_returns_within_the_limit`` holds the
       slowest sample of ``make mc``, 168 at ss_low, -40 C, at 1.33 us. ``make mc`` of 2026-12-21
       leaves ``Mr`` at least 294.8 mV in every sample (ss_low, -40 C, sample 406), and every
       one of its 6000 runs found its operating point with the options of ``signoff/csa.toml``.
       ``tests/test_csa_sizing.py::test_cold_sample_456_finds_its_operating_point`` runs sample
       456 at ss_low, -40 C with those options.
   * - G3
     - ``Mr``'s gate comes from the group's diode, so a pixel whose supply sits under its group
       part's loses ``iref``. No bench had that drop. At ss_low, 85 C, 1 nA the shift was
       16.92, 17.54 and 18.04 mV with 0, 1.13 and 2 mV of drop, and the worst of 500 samples
       would pass 20 mV.
     - serious
     - The group part sits in the middle of its pixels, and ``make sizing`` holds the drop from
       it to its farthest pixel next to the foot within 1 mV. Every CSA bench puts the far pixel
       at its group's edge, with the group part's rails that drop outside the far pixel's.
     - ``make sizing`` gives 0.57 mV for a group of 16
       (``tests/test_csa_sizing.py::test_column_budget_of_the_committed_sizing``), and a group of
       29 is refused
       (``tests/test_csa_sizing.py::test_drop_to_the_farthest_pixel_just_past_its_budget_fails``).
       ``tests/test_csa_benches.py::test_every_bench_puts_the_far_pixel_at_its_group_edge``
       holds every deck's ``gdrop`` to the sizing's. With the drop and the column's wires,
       ``signoff run signoff/csa.toml`` gives a worst shift of 13.87 mV (ss_low, 85 C) and
       14.55 mV over 40 samples (tt, 85 C, sample 32). The replica's push sets the shift's
       margin (design guide of the CSA, "The trade study").
   * - G4
     - The foot's ``ifb`` diode and its mirror gates (about 1.44 pF) are charged by the 1 nA
       reference alone, so the column takes about 0.6 ms to power up, with every output at the
       rail and every discriminator firing.
     - serious
     - A start-up path on ``ifb`` that is released once ``Nfr`` conducts, and a ``startup``
       bench on the schematic.
     - The periphery feeds ``ifb`` at 14 nA into four units of ``Nfr`` against four of ``Nfb``,
       and a thick-oxide start-up path kicks ``ifb`` until its copy ``Ns`` of ``Nfr`` conducts,
       then latches off and draws at most 35 pA. ``benches/startup.sp`` ramps both supplies and
       the references from zero in 10 us and 1 ms at 0 and 1 nA, and ``signoff run
       signoff/csa.toml`` gives at most 13.2 us after the 10 us ramp (ss_low, 85 C, 1 nA) and 0 us
       after the 1 ms ramp, with every line at its rest current, which meets the stretch row
       ``startup``. The bench's measure and its withheld cases are held by the startup tests of
       ``tests/test_csa_benches.py``.

Feedback current of the sized CSA
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix or rule
     - covered by
   * - F1
     - The benches saturated ``Mf`` at 1.4 nA. At the specified 1 nA, shift and return rows
       missed.
     - serious
     - ``Mf`` saturates at 1 nA against a replica of two fingers pushing 2 nA into ``in``.
     - ``tests/test_csa_sizing.py::test_feedback_device_saturates_at_the_specified_feedback_current``,
       ``signoff run signoff/csa.toml``
