Pixel CSA design guide
======================

The pixel's charge-sensitive amplifier is a folded cascode. Electrons collected on ``in`` pull
the gate of the NMOS input ``Min`` down, and the folded current that ``Min`` gives up is steered
through the PMOS cascode ``Mp2`` onto the core node, so the core steps up. The feedback capacitor
``Cf`` (5 fF) sits between ``in`` and the core, and sets the gain. ``Mp1`` is the folding current
source, ``Mn3`` the core's NMOS load, and ``Cc`` (10 fF) on the core limits the bandwidth. A PMOS
source follower ``Msf`` in its own n-well drives ``out``, with its current source ``Msb`` in the
VDD well. The NMOS ``Mf`` from the core to ``in`` discharges ``Cf`` after a hit and carries the
detector's leakage.

The circuit and the chosen point
--------------------------------

You build the CSA from three cells. ``csa`` is the pixel. ``csa_group`` sits among 16 pixels on
their rails and turns the column's currents into the pixels' bias lines, with diodes made of
series units of the pixel's devices. ``csa_bias`` is the column's foot, on the foot's rails,
and holds thick-oxide NMOS mirrors of the periphery's ``ibias`` and ``ifb`` that sink one current
for each bias line of a group, and the start-up path of ``ifb``. Each line runs up the column on
its own wire and reaches its diode through a cascode at the group's end.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - port
     - cell
     - meaning
   * - ``in``
     - ``csa``
     - detector input, on the top plate of ``Cf``
   * - ``out``
     - ``csa``
     - follower output to the comparator
   * - ``vdd``, ``vss``
     - ``csa``, ``csa_group``
     - the pixels' rails
   * - ``vdd``, ``vss``
     - ``csa_bias``
     - the foot's rails (``vdd`` feeds the start-up path alone)
   * - ``ibias``, ``ifb``
     - ``csa_bias``
     - 0.5 uA and 14 nA references from the periphery
   * - ``vbp``, ``vcp``, ``vbn``, ``vbsf``
     - ``csa``, ``csa_group``
     - bias lines of ``Mp1``, ``Mp2``, ``Mn3`` and ``Msb``
   * - ``vbfb``, ``vbls``
     - ``csa``, ``csa_group``
     - gate lines of the pixel's reference source ``Mr`` and of the level shift's sink ``Msk``
   * - ``lbp``, ``lbsf``, ``lbfb``
     - ``csa_bias``, ``csa_group``
     - the column wires of the ``vbp``, ``vbsf`` and ``vbfb`` lines, from the foot's sinks to the
       sources of the group's cascodes
   * - ``vcp``
     - ``csa_bias``
     - the column wire of the ``vcp`` line, which ends on the group's ``vcp`` diode
   * - ``vbc``
     - ``csa_group``
     - gate line of the group's cascodes, wired to the foot's ``ibias``

The ground port is ``vss`` in every cell, because ngspice takes a net named ``gnd`` as its node 0,
even a subcircuit's port.

The pixel's devices are listed below with the current each carries at rest. Sizes and currents
come from ``make sizing``, which sizes ``Mp2`` and ``Mn3`` from their gm/Id targets at tt, 27 C and
takes the other widths as chosen. A device of two series units is written ``Mf_1`` and ``Mf_2``
in the netlist, from its source up.

.. list-table::
   :header-rows: 1
   :widths: 8 14 7 7 7 7 10 40

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
     - series
     - current
     - role
   * - ``Min``
     - sg13_lv_nmos
     - 2.33
     - 0.4
     - 2
     - 1
     - 2.7 uA
     - input, gate on in
   * - ``Mp1``
     - sg13_lv_pmos
     - 3.015
     - 4
     - 1
     - 1
     - 3 uA
     - folded current source, gate vbp
   * - ``Mp2``
     - sg13_lv_pmos
     - 1.105
     - 0.5
     - 1
     - 1
     - 0.3 uA
     - folding cascode, gate vcp
   * - ``Mn3``
     - sg13_lv_nmos
     - 1.63
     - 4
     - 1
     - 1
     - 0.3 uA
     - core load, gate vbn
   * - ``Msf``
     - sg13_lv_pmos
     - 4
     - 0.3
     - 1
     - 1
     - 0.45 uA
     - source follower in its own n-well on out
   * - ``Msb``
     - sg13_lv_pmos
     - 1.2
     - 4
     - 1
     - 1
     - 0.45 uA
     - follower current source in the VDD well
   * - ``Mf``
     - sg13_lv_nmos
     - 1
     - 4
     - 1
     - 2
     - 1 nA
     - feedback from core to in, gate vfb
   * - ``Mfr``
     - sg13_lv_nmos
     - 1
     - 4
     - 2
     - 2
     - 2 nA
     - feedback replica from fmid to in, gate vfb, pushing iref into in
   * - ``Mls``
     - sg13_lv_nmos
     - 0.25
     - 8
     - 1
     - 3
     - 42 nA
     - level shift follower, gate fmid, source xls, at a high current density
   * - ``Mld``
     - sg13_lv_nmos
     - 0.25
     - 2
     - 1
     - 1
     - 8 nA
     - level shift diode from vfb to xls, of Mls's width, at a low current density
   * - ``Mlp``
     - sg13_lv_pmos
     - 1
     - 4
     - 1
     - 1
     - 8 nA
     - feed of the level shift diode into vfb, gate vbfb, four squares of Mr
   * - ``Msk``
     - sg13_lv_nmos
     - 0.5
     - 4
     - 1
     - 1
     - 0.05 uA
     - sink of the level shift on xls, gate vbls
   * - ``Mr``
     - sg13_lv_pmos
     - 1
     - 16
     - 1
     - 1
     - 2 nA
     - the pixel's feedback reference source into fmid, gate vbfb

The pixel's capacitors are square cap_cmim units.

.. list-table::
   :header-rows: 1

   * - capacitor
     - side (um)
     - capacitance (fF)
     - role
   * - ``Cf``
     - 1.775
     - 5.01
     - feedback, top plate on in
   * - ``Cc``
     - 2.53
     - 10.01
     - core node to vss
   * - ``Cfm``
     - 3.945
     - 23.98
     - replica drain fmid to vss
   * - ``Cvf``
     - 3.945
     - 23.98
     - feedback gate vfb to vss

``Cc`` is the largest whole-fF value whose worst hand rise time stays within 68 % of the 25 ns
limit (``make sizing``). ``Cfm`` and ``Cvf`` hold the replica's drain and ``Mf``'s gate still
during a hit.

The foot carries these devices.

.. list-table::
   :header-rows: 1
   :widths: 8 14 7 7 7 7 10 40

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
     - series
     - current
     - role
   * - ``Nr``
     - sg13_hv_nmos
     - 1
     - 2
     - 10
     - 1
     - 0.5 uA
     - ibias diode
   * - ``Nbp``
     - sg13_hv_nmos
     - 1
     - 2
     - 6
     - 1
     - 0.3 uA
     - sink of the vbp line
   * - ``Ncp``
     - sg13_hv_nmos
     - 1
     - 2
     - 2
     - 1
     - 0.1 uA
     - sink of the vcp line
   * - ``Nbsf``
     - sg13_hv_nmos
     - 1
     - 2
     - 1
     - 1
     - 0.05 uA
     - sink of the vbsf line
   * - ``Nfr``
     - sg13_hv_nmos
     - 4
     - 20
     - 4
     - 1
     - 14 nA
     - ifb diode
   * - ``Nfb``
     - sg13_hv_nmos
     - 4
     - 20
     - 4
     - 1
     - 14 nA
     - sink of the vbfb line
   * - ``Nkg``
     - sg13_hv_nmos
     - 1
     - 2
     - 1
     - 1
     - none at rest
     - start-up sink, a foot unit on ibias
   * - ``Nsw``
     - sg13_hv_nmos
     - 1
     - 1
     - 1
     - 1
     - none at rest
     - start-up switch, gate ks, open at rest
   * - ``Pkd``
     - sg13_hv_pmos
     - 1.5
     - 1
     - 1
     - 1
     - none at rest
     - start-up diode on vdd
   * - ``Pk``
     - sg13_hv_pmos
     - 1.5
     - 1
     - 2
     - 1
     - none at rest
     - start-up kick into ifb, twice Pkd
   * - ``Pu``
     - sg13_hv_pmos
     - 0.3
     - 2
     - 1
     - 1
     - none at rest
     - start-up hold of ks, a tenth of Pkd
   * - ``Ns``
     - sg13_hv_nmos
     - 4
     - 20
     - 1
     - 1
     - none at rest
     - start-up release, one unit of Nfr on ifb, sinking ks

``Cs`` (a cap_cmim of 5.11 um square, 40 fF) holds ``ks`` up with ``vdd`` at power-up.

The group part carries these devices and decoupling capacitors. ``Pbn`` and ``Pls`` are the feeds
of the ``vbn`` and ``vbls`` diodes, and ``Cbp`` is a PMOS gate that decouples ``vbp`` to VDD.

.. list-table::
   :header-rows: 1
   :widths: 8 14 7 7 7 7 10 40

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
     - series
     - current
     - role
   * - ``Dbp``
     - sg13_lv_pmos
     - 3.015
     - 4
     - 1
     - 10
     - 0.3 uA
     - vbp diode, series units of Mp1
   * - ``Dbsf``
     - sg13_lv_pmos
     - 1.2
     - 4
     - 1
     - 9
     - 0.05 uA
     - vbsf diode, series units of Msb
   * - ``Pbn``
     - sg13_lv_pmos
     - 1.2
     - 4
     - 1
     - 9
     - 0.05 uA
     - vbn feed, series units of Msb on vbsf
   * - ``Dbn``
     - sg13_lv_nmos
     - 1.63
     - 4
     - 1
     - 6
     - 0.05 uA
     - vbn diode, series units of Mn3
   * - ``Dcp``
     - sg13_lv_pmos
     - 0.15
     - 20
     - 1
     - 1
     - 0.1 uA
     - vcp diode, narrow and long for Mp1's room
   * - ``Dbfb``
     - sg13_lv_pmos
     - 1
     - 16
     - 7
     - 1
     - 0.014 uA
     - vbfb diode, units of Mr
   * - ``Pls``
     - sg13_lv_pmos
     - 1.2
     - 4
     - 1
     - 9
     - 0.05 uA
     - vbls feed, series units of Msb on vbsf
   * - ``Dls``
     - sg13_lv_nmos
     - 0.5
     - 4
     - 1
     - 1
     - 0.05 uA
     - vbls diode, a copy of Msk
   * - ``Cbp``
     - sg13_lv_pmos
     - 10
     - 10
     - 1
     - 1
     - none (a gate)
     - vbp decoupling to vdd, a PMOS gate
   * - ``Kbp``
     - sg13_lv_nmos
     - 2
     - 1
     - 1
     - 1
     - 0.3 uA
     - cascode of the vbp line at the group's end, gate vbc
   * - ``Kbsf``
     - sg13_lv_nmos
     - 2
     - 1
     - 1
     - 1
     - 0.05 uA
     - cascode of the vbsf line at the group's end, gate vbc
   * - ``Kbfb``
     - sg13_lv_nmos
     - 2
     - 1
     - 1
     - 1
     - 0.014 uA
     - cascode of the vbfb line at the group's end, gate vbc

.. list-table::
   :header-rows: 1

   * - capacitor
     - side (um)
     - capacitance (fF)
     - role
   * - ``Cvcp``
     - 19.945
     - 599.9
     - decoupling of vcp to vss
   * - ``Cvbp``
     - 11.945
     - 215.94
     - decoupling of vbp to vdd
   * - ``Cvbn``
     - 11.945
     - 215.94
     - decoupling of vbn to vss
   * - ``Cvbls``
     - 7.945
     - 95.96
     - decoupling of vbls to vss

The feedback reference
----------------------

``Mf`` must saturate at a known current, the specification's feedback current of 1 nA, because
that current sets the baseline shift with leakage, the return after a large hit and the gain for
small charges. The pixel makes ``Mf``'s gate against its input node.

``Mr`` sources ``iref`` (2 nA, ``iref_na`` in the sizing) into the node ``fmid``. Its gate line
``vbfb`` comes from the group's diode ``Dbfb`` of seven units of ``Mr``, which carries the foot's
14 nA, so each unit carries ``iref``. The replica ``Mfr`` has its drain on ``fmid``, its gate on
``vfb`` and its source on ``in``. It has two fingers of ``Mf``'s unit, and each finger is two
series units of W 1 um, L 4 um, as ``Mf`` is. A level shift follows ``fmid`` down to ``vfb``. When
``Mfr`` carries less than ``iref``, ``fmid`` rises and lifts ``vfb`` until ``Mfr`` carries exactly
``iref``.

``Mf`` shares the gate ``vfb`` and the source ``in`` with ``Mfr`` and has half its width, so it
saturates at k ``iref`` with k = 1/2 (``k`` in the sizing), the feedback current. The replica also
pushes ``iref`` into ``in``. At rest ``Mf`` therefore has H = k iref + iref - leak to spare, 3 nA
without leakage and 2 nA at 1 nA. Three figures turn on H:

- the baseline shift with leakage, about Ut ln(H(0) / H(1 nA)), that is Ut ln 1.5,
- the return after a 10 ke hit, about Q / H,
- the gain for small charges, because ``Mf``'s rest conductance H / Ut discharges ``Cf`` during
  the rise.

A larger push into ``in`` gives a smaller shift and a faster return, and costs gain at 200 e.

The other way to halve ``Mf`` against its replica is to make ``Mf`` of four series units and keep
the replica at one finger. That longer ``Mf`` is noisier and slower. In the trade study it gives
``Mf`` a noise share of 47.2 e against 37.7 e in the chosen pair, an ENC of 113.9 e against
108.9 e and a rise of 22.47 ns against 21.74 ns (noise and inject benches at sf_low, 85 C).

The reference is made on ``in`` itself to avoid an offset between ``Min`` and a copy of it. The
design review found that, with the reference made on a copy of the input node, the offset between
``Min`` and that copy set 87 % of the variance of ln Isat, the log of ``Mf``'s saturation current.
With the replica's source on the pixel's own ``in`` that term is gone. What is left is the offset
between ``Mf`` and ``Mfr`` and the spread of ``Mr``'s current, which is why both are long devices.

The level shift
~~~~~~~~~~~~~~~

The shift must keep two devices in saturation at once. ``Mfr`` needs its drain at least 150 mV
above its source, and ``Mr`` needs at least 100 mV from ``fmid`` to the pixel's supply. With
``in`` at one Vgs of ``Min`` above ground, ``fmid`` sits at ``in`` plus the Vgs of ``Mfr`` plus
the shift. The Vgs of ``Mfr`` alone runs from about 8 mV (ff_high, 85 C) to about 250 mV (ss_low,
-40 C) in the leak bench, so a shift made of one more gate-source voltage spreads as widely and
leaves no window. A source follower at 50 nA is such a shift. It left ``Mr`` 61 mV at ss_low,
-40 C, where ``Mr`` fell out of saturation and lost 18 % of ``iref`` (design review, G2).

The shift is therefore the difference of two gate-source voltages of NMOS devices of one width
on one source node ``xls``, so that the body effect cancels and the thresholds nearly do. The
follower ``Mls`` (gate ``fmid``) is three series units of W 0.25 um, L 8 um and carries 42 nA, and
the diode ``Mld`` (gate and drain ``vfb``, W 0.25 um, L 2 um) is fed with 8 nA by ``Mlp``, a PMOS
of four squares of ``Mr`` on ``vbfb``. ``Msk`` sinks both currents at 50 nA from ``xls``. The two
differ in current density by a factor of 63 (42 nA on a W/L of 0.25/24 against 8 nA on 0.25/2).
In weak inversion that would put ``fmid`` n Ut ln 63 above ``vfb``, about 120 mV at 27 C with the
slope factor of the kit's gm/Id table. The leak bench gives 172 mV at tt, 27 C, because ``Mls``
runs in moderate inversion and adds about 50 mV that follows the mobility, not the threshold. The
shift grows with temperature, while the Vgs of ``Mfr`` falls, so the two make up for each other.

Two choices keep the pair cheap. ``Mls``'s gate is the only DC load on ``fmid``, and its gate
current comes out of ``iref``, so ``Mls`` is narrow (6 um2 of gate in all). Three long units in
place of a chain of units of ``Mld``'s own length keep the netlist small, and in the sign-off before
the column's wires the simulations took a sixth less time for it (``signoff run
signoff/csa.toml`` on both, 50 against 60 minutes of processor time). The pair's lengths then
differ, which leaves some threshold in the shift and spreads it over the corners at -40 C.

``signoff run signoff/csa.toml`` (far pixel, group part 0.57 mV outside its rails) gives the
figures below from the leak bench at rest without leakage. The hand figures come from the
sizing's model of the reference (``laypix.csa.sizing.reference_room``, whose replica and ``Mr``
figures ``make sizing`` prints), which reads each Vgs from the gm/Id table of the kit's models.

.. list-table::
   :header-rows: 1

   * - figure
     - bench, least to greatest
     - hand, ss_low and ff_high
     - where it binds
   * - level shift at -40 C (``level_shift_mv``)
     - 129.6 to 140.9 mV over the five corners
     - 133.1 and 145.0 mV
     -
   * - level shift at 85 C
     - 200.5 to 206.3 mV over the five corners
     - 215.1 and 226.5 mV
     -
   * - ``Mr``'s room (``mr_room_mv``)
     - 350.3 mV, at least 100
     - 363.4 mV at -40 C
     - ss_low, -40 C
   * - replica's drain to source (``replica_vds_mv``)
     - 210.7 mV, at least 150
     - 244.1 mV at 85 C
     - ff_high, 85 C

The shift spreads by 11.4 mV over the corners at -40 C and by 5.8 mV at 85 C, against some 100 mV
for a threshold. ``make signoff`` checks both rooms in every leak run of the sign-off
(``python -m laypix.csa.room``), and ``make mc`` in every one of its samples.

Leakage range
-------------

``Mf`` and the replica together take at most about H(0) = k ``iref`` + ``iref`` (3 nA) of
leakage, so a leakage past that takes the output toward VDD. The specification asks for 0 to
1 nA. For a sensor that leaks more, for example after irradiation, the table gives the leakage at
which the far pixel's ``out`` comes within 100 mV of a rail. It comes from ``make leak-range`` of
2026-12-21 on the committed sizing, which steps the leak bench's leakage up by operating points and
narrows the crossing down to 1 % (``benches/leak_range.sp``), and writes ``doc/csa_leak_range.csv``.
It is a report, not a row of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - at -40 C (nA)
     - at 85 C (nA)
     - rail
   * - tt
     - 2.97
     - 3.08
     - VDD
   * - ss_low
     - 2.87
     - 3.02
     - VDD
   * - ff_high
     - 3.02
     - 3.14
     - VDD
   * - sf_low
     - 2.93
     - 3.06
     - VDD
   * - fs_high
     - 2.98
     - 3.1
     - VDD

Every corner goes to VDD between 2.87 and 3.14 nA, within 5 % of H(0). The baseline shift is no
guide to this limit. It grows slowly up to 1 nA and then steeply as ``Mf`` runs out of current, so
a straight line through the leak bench's 1 nA figure would put the crossing some ten times too
high.

The trade study
---------------

``make study`` builds one-change variants of the chosen point with the sizing's functions,
writes each variant's netlists into ``build/study/NAME``, simulates them with ``signoff sim`` on
the schematic and writes ``doc/csa_study.csv``. It runs outside CI. Its run of 2026-12-21 on the
committed sizing took 72 minutes at ``-j 2`` on two cores, while ``make mc`` ran on the other six,
and its chosen point gives the same figures as ``signoff run signoff/csa.toml`` at the same places.
Each variant is simulated as follows.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - temperature
     - samples
     - figures
   * - inject
     - sf_low
     - 85 C
     - 40
     - gain at 200 e at both leakages, least gain at any charge, greatest rise, least 200 e gain
       over the samples
   * - noise
     - sf_low
     - 85 C
     - none
     - ENC at 1 nA with each device's share, supply current
   * - leak
     - ss_low
     - 85 C
     - none
     - shift from 0 to 1 nA
   * - recover
     - ss_low
     - -40 C
     - none
     - return after 10 ke
   * - leak
     - tt
     - 85 C
     - 40
     - greatest shift over the samples
   * - recover
     - tt
     - -40 C
     - 40
     - greatest return over the samples

Every figure in the next table comes from ``make study`` for the named variant. Gain, rise and
ENC are at sf_low, 85 C, the shift at ss_low, 85 C and the return at ss_low, -40 C. The three
columns headed "40 samples" are the worst of 40 mismatch samples, the shift at tt, 85 C, the
return at tt, -40 C and the 200 e gain at sf_low, 85 C. The limits are 20 uV/e for the gain,
25 ns for the rise, 120 e for ENC, 20 mV for the shift and 2.5 us for the return. ``Mf``
saturates at the feedback current in every variant.

.. list-table::
   :header-rows: 1

   * - variant
     - H at 1 nA (nA)
     - gain at 200 e (uV/e)
     - rise (ns)
     - ENC (e)
     - shift (mV)
     - return (us)
     - 40 samples shift (mV)
     - 40 samples return (us)
     - 40 samples gain at 200 e (uV/e)
   * - chosen point (replica of two fingers)
     - 2
     - 21.5
     - 21.74
     - 108.9
     - 13.87
     - 1.095
     - 14.55
     - 1.094
     - 20.99
   * - replica of one finger
     - 1
     - 22.76
     - 22.22
     - 108.9
     - 24.64
     - 2.507
     - 27.37
     - 2.854
     - 22.23
   * - replica of three fingers
     - 3
     - 20.43
     - 21.31
     - 113.5
     - 9.751
     - 0.684
     - 10.12
     - 0.6633
     - 19.94
   * - ``Mf`` of four series units
     - 2
     - 21.48
     - 22.47
     - 113.9
     - 14.27
     - 1.072
     - 15.22
     - 1.147
     - 20.93
   * - Cc 7 fF
     - 2
     - 21.95
     - 19.31
     - 111.5
     - 13.87
     - 1.095
     - 14.55
     - 1.094
     - 21.45
   * - Cc 13 fF
     - 2
     - 21.09
     - 24.36
     - 106.9
     - 13.87
     - 1.094
     - 14.55
     - 1.093
     - 20.58
   * - Min, 1 finger
     - 2
     - 21.32
     - 22.61
     - 115.3
     - 13.89
     - 1.098
     - 14.58
     - 1.097
     - 20.8
   * - Min, 4 fingers
     - 2
     - 20.92
     - 22.48
     - 107.6
     - 13.84
     - 1.094
     - 14.5
     - 1.094
     - 20.38

In every variant the least gain at any charge is the gain at 200 e, because larger charges
saturate ``Mf`` and lose less of their step. The supply current is 3.39 uA in all variants
(``make study``, noise bench at sf_low, 85 C, the greater of the far and near pixel).

**The replica's push.** A replica of m fingers carries m nA and pushes it into ``in``, while ``Mf``
still saturates at the feedback current, so H is 1 + m nA less the leakage. From one finger to three
the gain at 200 e falls from 22.76 to 20.43 uV/e, and its least over 40 samples from 22.23 to 19.94
uV/e, which is under the 20 uV/e limit. The shift falls from 24.64 to 9.75 mV (from 27.37 to 10.12
mV over 40 samples) and the return from 2.51 to 0.68 us. A replica of one finger, k = 1, misses the
shift limit, and over 40 samples the return limit too (2.85 us). A replica of three fingers misses
the gain limit over 40 samples and raises ENC to 113.5 e. The chosen two fingers keep every row
inside its limit. Over 40 samples the shift stays 27 % inside its limit and the gain 5 % inside.

**Mf of four series units.** Halving ``Mf`` by four series units against a replica of one finger
gives about the same shift and return (14.27 mV and 1.07 us, 15.22 mV over 40 samples), but ENC
rises to 113.9 e and the rise to 22.47 ns. ``Mf``'s own share of the noise is 47.2 e there, against
37.7 e in the chosen point.

**The core capacitor.** ``Cc`` sets the core's bandwidth, so it trades rise time and gain
against noise. From 7 to 13 fF the rise grows from 19.31 to 24.36 ns and the gain at 200 e falls
from 21.95 to 21.09 uV/e, because ``Mf`` has longer to discharge ``Cf`` before the peak. ENC
falls from 111.5 to 106.9 e. Shift and return do not depend on ``Cc``. At 13 fF the rise is
within 0.64 ns of its limit at sf_low, 85 C, before any parasitics of the layout are added, and
10 fF keeps 3.26 ns.

**The input device.** ``Min`` keeps its finger (W 2.33 um, L 0.4 um) and changes its finger
count. One finger raises ENC to 115.3 e and slows the rise to 22.61 ns, and four fingers lower
ENC to 107.6 e but add gate capacitance on ``in``, so the rise is 22.48 ns and the gain at 200 e
falls to 20.92 uV/e. Two fingers give the highest gain and the fastest rise of the three.

At the chosen point the noise at 1 nA of leakage divides among the devices as follows (``make
study``, chosen point, noise bench at sf_low, 85 C). The shares add in power to the ENC of
108.9 e. The foot, the group part and the periphery's mirrors are lumped, and ``ddet`` is the
detector leakage's shot noise.

.. list-table::
   :header-rows: 1

   * - part
     - share (e)
     - of the noise power
   * - ``Min``
     - 60.5
     - 30.9 %
   * - ``Mp1``
     - 48.6
     - 19.9 %
   * - ``Mf``
     - 37.7
     - 12.0 %
   * - ``Mfr``
     - 36.1
     - 11.0 %
   * - ``Mn3``
     - 27.8
     - 6.5 %
   * - ``Msf``
     - 23.2
     - 4.5 %
   * - ``ddet``
     - 22.3
     - 4.2 %
   * - ``Msb``
     - 20.8
     - 3.6 %
   * - group
     - 18.3
     - 2.8 %
   * - ``Mp2``
     - 14.4
     - 1.7 %
   * - ``Mlp``
     - 9.64
     - 0.8 %
   * - ``Mr``
     - 8.09
     - 0.6 %
   * - ``Msk``
     - 7.26
     - 0.4 %
   * - foot
     - 6.7
     - 0.4 %
   * - periphery
     - 6.17
     - 0.3 %
   * - ``Mls``
     - 4.35
     - 0.2 %
   * - ``Mld``
     - 4.08
     - 0.1 %

The capacitors and the near pixel add under 0.02 e each. ``Min`` and ``Mp1`` give half of the
noise power. The feedback reference (``Mfr``, ``Mr``, the level shift ``Mls``, ``Mld``, ``Mlp``
and its sink ``Msk``) adds 39 e in power, which is the price of making the reference on ``in``.
The level shift's diode node ``vfb`` is fed by only 8 nA, so ``Mlp``'s noise reaches ``Mf``'s
gate, and ``Cvf`` filters it.

The group and column budget
---------------------------

A group is 16 pixels with its group part in the middle of them. The figures below come from the
``column`` section of ``laypix/csa/sizing.yaml`` (``make sizing``).

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - limit
   * - group part's current, per group
     - 0.564 uA
     -
   * - group part's current, per pixel
     - 0.0353 uA
     - 0.2 uA
   * - group part's MIM, per group
     - 746.3 um2
     -
   * - group part's MIM, per pixel
     - 46.6 um2
     - 50 um2
   * - pixel supply current at tt, 27 C (hand budget)
     - 3.502 uA
     -
   * - pixels per column within the regulator's 2 mA
     - 565
     -
   * - drop from a group part to its farthest pixel, next to the foot
     - 0.57 mV
     - 1 mV

Each rail drops 20 mV along the column. Next to the foot a rail carries the whole column's
current, so the drop per pixel there is twice the column's average, and the farthest pixel of the
first group, 8 pixels from its group part, sits 2 x 20 mV x 8 / 565 away from it. ``Mr``'s gate
comes from the group's diode, so a pixel whose supply sits under its group part's loses ``iref``
(design review, G3). A group of 28 would still hold the 1 mV, and 29 would not.

Every CSA bench puts the far pixel at the edge of its group. The far pixel keeps the column's far
rails (20 mV inside each), and its group part, half a group nearer the foot, sits 0.57 mV outside
them on both rails (the deck parameter ``gdrop``). The noise bench's near pixel sits on the foot's
rails with its group part 0.57 mV inside them, which gives the near pixel more Vsg on ``Mp1`` and
``Msb`` than its own diodes and so the most current. Against group parts on the pixels' own rails,
the drop costs 0.23 mV of baseline shift at ss_low, 85 C (13.64 against 13.87 mV) and 0.24 mV in
the worst of 40 samples at tt, 85 C (14.31 against 14.55 mV, sample 32). These come from
``signoff sim signoff/csa.toml leak`` with ``--at gdrop=0`` beside the sign-off's own run.

The column's lines
------------------

Each line from the foot to a group runs the column's length on its own wire. ``make sizing``
takes the column as 565 pixels of 25 um (the pixel's height until the layout gives one), that is
14,125 um, and each line as a Metal3 wire of the minimum 0.2 um width. The kit's Magic extraction
rules give Metal3 13.001 aF/um2 of area and 34.328 aF/um along each edge to the substrate in their
high-capacitance variant, the greatest of their variants (the nominal one gives 11.994 and
31.352). A line therefore has 71.26 aF/um, or 1006.5 fF over the column. The noise bench's near
group sits half a group from the foot, so its lines have 14.3 fF. Every CSA bench lumps each line
as that capacitance to the foot's ground (the deck parameters ``cwire`` and ``cwiren``). As a
check, the single-line formula of Sakurai and Tamaru with the kit's typical interconnect stack
(Metal3 0.49 um thick, 3.43 um of oxide of permittivity 4.1 under it) gives 68.4 aF/um, 4 % under
the rules' figure (``tests/test_csa_sizing.py::test_wire_figure_agrees_with_the_kit_stack``).

A wire on a bias node holds that node to the foot's ground when the pixel's supply moves. ``vbp``,
``vbsf`` and ``vbfb`` must follow VDD, so their lines reach the group's diodes through the NMOS
cascodes ``Kbp``, ``Kbsf`` and ``Kbfb`` (W 2 um, L 1 um). The wire sits on the cascode's source,
where the foot's sink sets the current, and the diode sees only the cascode's drain. The cascodes'
gate line ``vbc`` is the foot's own ``ibias`` diode node, sent up the column on a fifth wire of
the same capacitance. That gate is steady against the foot's ground and draws no current, and
because ``Kbp`` is a thin-oxide device at a lower current density than ``Nr``, each wire rests
above the foot's ground by enough for its sink. The least drain-source voltage of a line cascode
is 121 mV (``Kbp`` at ss_low, -40 C, about 6 Ut) and of a foot sink 184 mV (``Ncp`` under ``vcp``
at ss_low, 85 C), both from the leak bench's ``cascode_vds_mv`` and ``sink_vds_mv`` in ``signoff
run signoff/csa.toml``.

``vcp`` has no cascode. It rests lowest of the lines, too low for a cascode with a sink under it,
and it is decoupled to ground anyway (``Cvcp``, 600 fF), so its wire only adds to that decoupling.

The supply bench steps the far pixel's supply and its group part's down and up by 10 mV with 1,
10 and 30 ns edges, at 0 and 1 nA. The table gives the largest output excursion over both
leakages and the three edges at each corner (``signoff run signoff/csa.toml``). The 1 ns edge is
the worst everywhere. At 27 and 85 C a rising supply moves the output down. At -40 C the 1 ns
edge moves it the way the supply moves.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, down / up (e)
     - 27 C, down / up (e)
     - 85 C, down / up (e)
   * - tt
     - 26.7 / 25.7
     - 28.9 / 30.2
     - 39.0 / 39.7
   * - ss_low
     - 26.4 / 25.6
     - 31.9 / 33.4
     - 41.6 / 42.8
   * - ff_high
     - 28.9 / 27.2
     - 23.4 / 25.3
     - 33.8 / 34.8
   * - sf_low
     - 29.4 / 27.9
     - 27.2 / 29.0
     - 39.1 / 40.1
   * - fs_high
     - 25.0 / 24.2
     - 29.7 / 30.7
     - 38.3 / 38.9

The worst is 42.8 e at ss_low, 85 C (a 10 mV rise in 1 ns, 0.92 mV at the output), within the
50 e aim and the 100 e of the stretch row ``supply_edge``. With the same wires joined straight to
the diodes, a one-change copy of the group's netlist with each cascode replaced by 1 ohm gives
823 to 876 e at ss_low, 85 C (``signoff sim`` of the supply bench on that copy), as the design
review found.

The cascodes cost a little current. The foot's sinks sit on the wires, below the diode nodes, so
the thick-oxide sinks carry slightly less than their nominal currents. The vbp line carries 282 to
298 nA over the corners (from the startup bench at rest), and the near pixel's supply current
stays within its aim (see "Results on the corrected benches").

The column's power-up
---------------------

The periphery feeds ``ifb`` at the vbfb line's own 14 nA, into a diode ``Nfr`` of four units of W
4 um, L 20 um, and ``Nfb`` is four such units. A 1 nA feed into one unit with fourteen units of
``Nfb`` on the same gate would take 0.6 to 1 ms to charge those 1,200 um2 of thick-oxide gate
(design review, G4). The four units against four keep the same mirror gain and leave ``iref`` a
smaller spread between columns than one unit against fourteen, because the error scales with
sqrt(1/A1 + 1/A2) of the two gate areas, 0.079 against 0.116 per um.

The feed alone would still need about 30 to 70 us to charge the ``ifb`` node. A start-up path in
the foot, all of thick-oxide devices so that it leaks nothing into ``ifb``, charges it faster:

1. At power-up ``Cs`` (40 fF) holds ``ks`` with the foot's ``vdd``, so the switch ``Nsw`` is on.
2. ``Nkg``, a foot unit on ``ibias``, then draws about 50 nA through the PMOS diode ``Pkd``.
   ``Pk`` mirrors twice that into ``ifb``, and ``Pu`` mirrors a tenth of it into ``ks``, which
   keeps the switch on.
3. ``Ns``, one unit of ``Nfr`` on ``ifb``, sinks ``ks``. Once ``Nfr`` conducts, ``Ns`` sinks more
   than ``Pu`` gives, ``ks`` falls, ``Nsw`` opens and the path latches off.

At rest ``ks`` sits on ground, ``Nsw`` is off, ``Pkd`` carries only leakage, and ``Pk``'s gate is
at the foot's ``vdd``. The table gives the foot's current at rest at every corner, from the end of
each start-up run of ``signoff run signoff/csa.toml`` at 0 nA after the 10 us ramp: what it takes
from the two references, what it sinks from the four lines of its group, and the start-up path's
current from the foot's ``vdd`` (the largest magnitude over the bench's four runs, which is
leakage and the simulator's own conductances). Every line carries its rest current within 2 % at
the end of every start-up run.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - ``ibias`` (nA)
     - ``ifb`` (nA)
     - four lines (nA)
     - start-up path (pA)
     - foot in all (uA)
   * - tt
     - -40 C
     - 501.4
     - 14.05
     - 444.9
     - 1.5
     - 0.960
   * - tt
     - 27 C
     - 502.3
     - 14.06
     - 452.8
     - 10.3
     - 0.969
   * - tt
     - 85 C
     - 503.1
     - 14.07
     - 457.7
     - 12.4
     - 0.975
   * - ss_low
     - -40 C
     - 498.3
     - 14.02
     - 437.1
     - 4.5
     - 0.949
   * - ss_low
     - 27 C
     - 499.9
     - 14.04
     - 446.4
     - 6.4
     - 0.960
   * - ss_low
     - 85 C
     - 501.1
     - 14.05
     - 451.8
     - 4.0
     - 0.967
   * - ff_high
     - -40 C
     - 504.3
     - 14.08
     - 452.5
     - 16.0
     - 0.971
   * - ff_high
     - 27 C
     - 504.7
     - 14.08
     - 459.0
     - 29.1
     - 0.978
   * - ff_high
     - 85 C
     - 505.2
     - 14.09
     - 463.1
     - 22.6
     - 0.982
   * - sf_low
     - -40 C
     - 500.3
     - 14.04
     - 442.3
     - 3.8
     - 0.957
   * - sf_low
     - 27 C
     - 501.7
     - 14.05
     - 450.9
     - 4.6
     - 0.967
   * - sf_low
     - 85 C
     - 502.7
     - 14.06
     - 456.1
     - 7.5
     - 0.973
   * - fs_high
     - -40 C
     - 502.2
     - 14.06
     - 447.5
     - 14.0
     - 0.964
   * - fs_high
     - 27 C
     - 502.9
     - 14.06
     - 454.8
     - 16.1
     - 0.972
   * - fs_high
     - 85 C
     - 503.5
     - 14.07
     - 459.3
     - 34.5
     - 0.977

The ``startup`` bench ramps both supplies from zero, in 10 us and in 1 ms, with the far pixel's
rails keeping their share of the column's drop. The references come through their kit-device
mirrors, their ideal feeds scaled by the foot's supply until it reaches 1 V. The bench takes the
operating point with both supplies up as the rest, and prints the time from the ramp's end until
``out`` stays within 2 mV of that rest, at 0 and 1 nA. It prints no figure when the output ends
outside that band, or when a line's current ends more than 2 % off its rest current. The 1 ms
ramps are held to the same 100 us as the 10 us ramps. ``signoff run signoff/csa.toml`` gives
these times after the 10 us ramp, in us.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, 0 / 1 nA
     - 27 C, 0 / 1 nA
     - 85 C, 0 / 1 nA
   * - tt
     - 7.3 / 10.2
     - 5.7 / 11.1
     - 4.8 / 12.5
   * - ss_low
     - 7.0 / 10.8
     - 5.9 / 11.9
     - 5.6 / 13.2
   * - ff_high
     - 6.2 / 9.4
     - 4.1 / 10.3
     - 4.9 / 11.8
   * - sf_low
     - 7.1 / 10.4
     - 5.5 / 11.5
     - 5.2 / 12.8
   * - fs_high
     - 6.8 / 9.9
     - 5.1 / 10.7
     - 4.6 / 12.2

The slowest start (ss_low, 85 C, 1 nA) is within the 20 us aim and the 100 us of the stretch row
``startup``. After every 1 ms ramp the output is already within 2 mV of its rest when the ramp
ends. No corner starts into a state without current. The stretch row has no mismatch samples, and
the start-up has not been run on mismatch samples of this sizing.

What sets the settling is each node's capacitance against the current that charges it. The
thick-oxide devices of the start-up path need about 0.8 V of supply, so the kick starts some 7 us
into a 10 us ramp.

.. list-table::
   :header-rows: 1

   * - node
     - capacitance
     - charged by
   * - ``ifb``
     - 720 um2 of thick-oxide gate (``Nfr``, ``Nfb``, ``Ns``), about 0.9 pF in weak inversion
     - the kick, about 100 nA, then the 14 nA feed
   * - ``vbfb`` and its wire
     - ``Dbfb`` and the gates of 16 ``Mr`` and ``Mlp`` (432 um2), and 1 pF of wire on ``lbfb``
     - the vbfb line, 14 nA at rest and more while ``ifb`` overshoots
   * - ``vbp`` and its wire
     - ``Cvbp`` (216 fF), ``Cbp`` and 16 gates of ``Mp1``, and 1 pF of wire on ``lbp``
     - the vbp line, 0.3 uA
   * - ``vcp``
     - ``Cvcp`` (600 fF) and 1 pF of wire
     - the vcp line, 0.1 uA
   * - ``ibias`` and ``vbc``
     - 1 pF of wire and the foot's ``ibias`` gates
     - the 0.5 uA feed
   * - ``in``
     - the detector's 100 fF and ``Cf``
     - ``Mf`` and the replica, H = 3 nA less the leakage

The kick releases late, because ``Ns`` must first discharge ``ks`` against ``Cs``, so ``ifb``
overshoots and the vbfb line briefly carries several times its current. ``Nfr`` then discharges
``ifb`` with a time constant of its capacitance over its conductance at rest, about
0.9 pF x n Ut / 14 nA, or some 3 us. At 0 nA the output settles as soon as the core's currents
are in place, 4.1 to 7.3 us after the ramp. At 1 nA the leakage pulls ``in`` below its rest until
``iref`` has come up, and ``in`` then recovers at H, 3 nA less the leakage, which adds 2.8 to
7.7 us.

Mismatch results
----------------

``make mc`` runs the inject, leak and recover benches on 500 mismatch samples at ss_low and
sf_low, -40 and 85 C, on the schematic, and summarises them with ``python -m laypix.csa.mc``. For
each sample the summary takes the least gain over every injected charge and leakage, the
greatest shift and the greatest return. It prints the least, the greatest and the sigma of that
figure over the samples, with the sample count, for each corner and temperature. It stops with an
error when a row is missing, a line or a value is garbled, or a corner and temperature has fewer
samples than asked.

The run of 2026-12-21 on the committed sizing (``make mc JOBS=6``, 2000 runs of each bench,
2 h 27 min on six cores while ``make study``, ``make leak-range`` and ``.ci/run`` ran on the other
two) found an operating point in every run and printed its summary, and the room check passed. The
last four rows of the table are read from the same leak runs' logs (``cascode_vds_mv`` and
``sink_vds_mv``).

.. list-table::
   :header-rows: 1

   * - figure of each sample
     - corner
     - temperature
     - least
     - greatest
     - sigma
     - samples
   * - least gain (uV/e)
     - ss_low
     - -40 C
     - 21.43
     - 23.21
     - 0.301
     - 500
   * - least gain (uV/e)
     - ss_low
     - 85 C
     - 20.9
     - 22.2
     - 0.214
     - 500
   * - least gain (uV/e)
     - sf_low
     - -40 C
     - 21.36
     - 23.11
     - 0.304
     - 500
   * - least gain (uV/e)
     - sf_low
     - 85 C
     - 20.88
     - 22.18
     - 0.219
     - 500
   * - greatest shift (mV)
     - ss_low
     - -40 C
     - 8.278
     - 11.02
     - 0.459
     - 500
   * - greatest shift (mV)
     - ss_low
     - 85 C
     - 12.49
     - 15.18
     - 0.448
     - 500
   * - greatest shift (mV)
     - sf_low
     - -40 C
     - 8.247
     - 10.97
     - 0.458
     - 500
   * - greatest shift (mV)
     - sf_low
     - 85 C
     - 12.43
     - 15.09
     - 0.445
     - 500
   * - greatest return (us)
     - ss_low
     - -40 C
     - 0.8875
     - 1.326
     - 0.073
     - 500
   * - greatest return (us)
     - ss_low
     - 85 C
     - 0.9839
     - 1.289
     - 0.051
     - 500
   * - greatest return (us)
     - sf_low
     - -40 C
     - 0.8834
     - 1.31
     - 0.0712
     - 500
   * - greatest return (us)
     - sf_low
     - 85 C
     - 0.976
     - 1.276
     - 0.0504
     - 500
   * - ``Mr``'s room (mV)
     - ss_low
     - -40 C
     - 294.8
     - 401.3
     - 17
     - 500
   * - ``Mr``'s room (mV)
     - ss_low
     - 85 C
     - 469.0
     - 572.4
     - 16.7
     - 500
   * - ``Mr``'s room (mV)
     - sf_low
     - -40 C
     - 342.6
     - 448.6
     - 17
     - 500
   * - ``Mr``'s room (mV)
     - sf_low
     - 85 C
     - 519.5
     - 622.5
     - 16.6
     - 500
   * - replica's drain to source (mV)
     - ss_low
     - -40 C
     - 332.1
     - 435.9
     - 16.6
     - 500
   * - replica's drain to source (mV)
     - ss_low
     - 85 C
     - 256.8
     - 357.3
     - 16.1
     - 500
   * - replica's drain to source (mV)
     - sf_low
     - -40 C
     - 311.4
     - 414.6
     - 16.5
     - 500
   * - replica's drain to source (mV)
     - sf_low
     - 85 C
     - 234.8
     - 334.8
     - 16
     - 500
   * - least drain-source of a line cascode (mV)
     - ss_low
     - -40 C
     - 89.1
     - 143.7
     - 9
     - 500
   * - least drain-source of a line cascode (mV)
     - ss_low
     - 85 C
     - 111.0
     - 159.2
     - 7.97
     - 500
   * - least drain-source of a line cascode (mV)
     - sf_low
     - -40 C
     - 156.9
     - 212.2
     - 9.11
     - 500
   * - least drain-source of a line cascode (mV)
     - sf_low
     - 85 C
     - 183.2
     - 231.8
     - 8
     - 500
   * - least drain-source of a foot sink (mV)
     - ss_low
     - -40 C
     - 200.1
     - 321.1
     - 21.9
     - 500
   * - least drain-source of a foot sink (mV)
     - ss_low
     - 85 C
     - 111.8
     - 241.5
     - 21.9
     - 500
   * - least drain-source of a foot sink (mV)
     - sf_low
     - -40 C
     - 304.8
     - 327.3
     - 2.96
     - 500
   * - least drain-source of a foot sink (mV)
     - sf_low
     - 85 C
     - 215.9
     - 305.5
     - 14.7
     - 500

The least gain is 20.88 uV/e (sf_low, 85 C, sample 245), 4.4 % inside the 20 uV/e limit and short
of the 22 uV/e aim. The greatest shift is 15.18 mV (ss_low, 85 C, sample 168), 24 % inside its
limit, and the greatest return 1.33 us (ss_low, -40 C, sample 168), 47 % inside.
``tests/test_csa_sizing.py::test_slowest_sample_returns_within_the_limit`` draws that sample as
signoff draws it and gets the same 1.326 us. ``Mr`` keeps at least 294.8 mV of room in every
sample (ss_low, -40 C, sample 406), and the replica at least 234.8 mV from drain to source
(sf_low, 85 C, sample 76). The baseline's sigma over the 500 samples is 5.91 to 6.23 mV at the
four places, so the stretch row ``baseline_sigma`` stays missed.

The line cascodes keep at least 89 mV from drain to source (ss_low, -40 C, sample 433), more than
4 Ut. The tightest foot sink is ``Ncp`` under ``vcp``, which rests lowest of the lines, and it is
left 112 mV at ss_low, 85 C (sample 147), some 3.6 Ut, where it carries a few percent less than in
saturation. No row moves with it, because ``vcp`` only sets the folding cascode's gate.

Every CSA deck runs with the options of ``signoff/csa.toml``, a 1e15 ohm shunt on every node and
each operating point started from gmin stepping (``noopiter``), because two samples at -40 C found
no operating point with ngspice's defaults (sample 110 at ss_low needed the shunt, and the leak
bench of sample 337 at sf_low needed ``noopiter`` as well). Every run of this ``make mc`` found its
operating point with them.
``tests/test_csa_sizing.py::test_cold_sample_456_finds_its_operating_point`` runs sample 456 at
ss_low, -40 C, which found none on an earlier revision of the foot and the group.

Results on the corrected benches
--------------------------------

``signoff run signoff/csa.toml`` holds the schematics of ``csa``, ``csa_bias`` and ``csa_group``
to every row of the specification until the layout exists. Its run of the chosen point gave the
worst figures below over the five corners at -40, 27 and 85 C, both leakages and every charge,
and over 40 mismatch samples (at tt for the shift and return rows, at sf_low and ss_low, 85 C for
the gain row), with the far pixel at its group's edge and each column line's wire in every bench.
The aim is 10 % inside each binding limit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - aim
     - worst
     - margin to the limit
     - where
   * - charge gain
     - at least 20 uV/e
     - 22
     - 21.50 uV/e
     - 7.5 %
     - sf_low, 85 C, 200 e, no leakage
   * - charge gain, 40 samples
     - at least 20 uV/e
     - 22
     - 20.99 uV/e
     - 5.0 %
     - sf_low, 85 C, sample 37, 200 e, no leakage
   * - ENC
     - at most 120 e
     - 108
     - 108.9 e
     - 9.3 %
     - sf_low, 85 C, 1 nA
   * - rise time
     - at most 25 ns
     - 22.5
     - 21.74 ns
     - 13.0 %
     - sf_low, 85 C, 10 ke, 1 nA
   * - supply current
     - at most 4 uA
     - 3.6
     - 3.42 uA
     - 14.5 %
     - ff_high, 85 C, near pixel
   * - baseline shift
     - at most 20 mV
     - 18
     - 13.87 mV
     - 30.7 %
     - ss_low, 85 C
   * - baseline shift, 40 samples
     - at most 20 mV
     - 18
     - 14.55 mV
     - 27.3 %
     - tt, 85 C, sample 32
   * - return to baseline
     - at most 2.5 us
     - 2.25
     - 1.14 us
     - 54.6 %
     - ss_low, 85 C
   * - return, 40 samples
     - at most 2.5 us
     - 2.25
     - 1.09 us
     - 56.2 %
     - tt, -40 C, sample 32
   * - supply edge (stretch)
     - at most 100 e
     -
     - 42.8 e
     - 57.2 %
     - ss_low, 85 C, a 10 mV rise in 1 ns
   * - baseline sigma (stretch)
     - at most 5 mV
     -
     - 6.32 mV
     - missed by 1.32 mV
     - tt, 85 C
   * - start-up (stretch)
     - at most 100 us
     - 20
     - 13.2 us
     - 86.8 %
     - ss_low, 85 C, 1 nA, 10 us ramp

The same run shows the rest of the corrected benches. The far pixel's ground stepped up by 1 mV
moves the output by 696 to 722 e, against 656 e for the detector's and the test capacitor's
charge, (100 + 5.15) fF x 1 mV / q. The periphery's mirrors keep at least 461 mV (``ibias``) and
540 mV (``ifb``) across their output devices, both at ss_low, -40 C. The room check
(``python -m laypix.csa.room``, as ``make signoff`` runs it) read all 135 leak runs, 15 nominal
and 120 samples, and found ``Mr``'s room and the replica's drain above their floors in every one.
The nominal least figures are in "The level shift". Over the 40 samples at tt, ``Mr`` keeps at
least 470.5 mV (-40 C, sample 24) and the replica's drain at least 235.3 mV (85 C, sample 33).

Three rows miss their aims and hold their limits. The nominal gain misses its 22 uV/e aim by 2.3 %
and the 40 samples' gain by 4.6 %, and ENC misses its 108 e aim by 0.9 e. The gain at 200 e falls as
H(0) rises, because ``Mf``'s rest conductance discharges ``Cf`` during the rise. The specification
fixes the current at which ``Mf`` saturates, so the free choice is the replica's push J = ``iref``.
It sets H(0) = 1 nA + J and the shift at about Ut ln((1 + J) / J), with J in nA, so a smaller push
gives more gain, a larger shift and a slower return. The trade study's replicas of one and three
fingers push 1 and 3 nA. Their least gain at 200 e over 40 samples is 22.23 and 19.94 uV/e,
and their greatest shift over 40 samples 27.37 and 10.12 mV. A smaller ``Cc`` would also
raise the gain, but it raises ENC (the trade study), which has no room left under its aim. The
chosen 2 nA keeps the rise, the supply current and both shift and return rows inside their aims.

The baseline sigma (a stretch row) is set by the offsets of ``Min``, ``Msf`` and ``Msb``, which
move the output's rest level directly. A larger follower would lower its own offset but load the
core and ``out``, which slows the 10 ke rise. The trade study does not cover the follower, and the
row stays missed.
