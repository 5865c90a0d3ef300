Layout primitives
=================

laypix draws five layout primitives for IHP SG13G2 from the kit's SG13_dev PCells: the current
mirror, the common-centroid pair, the cascode stack, the guard ring (alone or around a lone
device) and the MIM unit array. Each generator is a Python function that returns a ``Built``
object. Its ``cell`` holds the layout and its ``schematic`` the SPICE subcircuit. Both come from
the same parameters through separate code paths, and the schematic is never read back from the
layout, so LVS compares two independent descriptions of the cell.

.. code-block:: python

   from laypix.export import write_gds
   from laypix.primitives.mirror import mirror

   built = mirror("mirror_nlv_r3_f2", polarity="n", flavour="lv", w=1.0, l=1.0, fingers=2, ratio=3)
   write_gds(built.cell.design, "build/gds/mirror_nlv_r3_f2.gds")
   built.schematic.write("build/netlist/mirror_nlv_r3_f2.spice")

The name you pass becomes the top cell and the subcircuit name. ``make layouts`` writes every
cell of the swept set in this way into ``build/gds`` and ``build/netlist``.

Devices and sizes
-----------------

You choose the device with ``polarity`` (``"n"`` or ``"p"``) and ``flavour`` (``"lv"`` for
sg13_lv, ``"hv"`` for sg13_hv). Widths and lengths are given in um. A finger width under 0.3 um
is rounded half up to 10 nm (0.155 um becomes 0.16 um), because the PCell draws no contacts on
such a finger otherwise, and every other width and every length is rounded to the 5 nm placement
grid. Every width and length on that grid at or above the kit's minimum builds. A size under the
kit's minimum is refused, and so is a width at which the PCell draws no source or drain contact.

A length that is an odd multiple of 5 nm (0.135 um, 2.475 um) puts the middle of the gate between
two grid points. The gate contact is then centred on the grid point just left of the middle, the
same in every finger of the cell, so that matched fingers stay alike. On a finger narrower than a
contact with its enclosure (W under 0.3 um in lv), the PCell's source and drain strips start 20 nm
above the Activ's lower edge, and the gate contact is lowered until its Metal1 keeps the kit's
Metal1 space (M1.b, 0.18 um) from them, its poly reaching up to the gate. A gate bar that joins
the gate contacts of a row, as in the mirror, then keeps that space too.

.. list-table::
   :header-rows: 1

   * - device
     - least W (um)
     - least L (um)
   * - sg13_lv_nmos, sg13_lv_pmos
     - 0.15
     - 0.13
   * - sg13_hv_nmos
     - 0.30
     - 0.45
   * - sg13_hv_pmos
     - 0.30
     - 0.40

A refused parameter raises ``laypix.tech.ParameterError`` with a message that names it and says
why, for example ``nmos: L 0.125 um is under the kit's minimum 0.13 um`` or, in a stack,
``stage 2: pmosHV: W 0.25 um is under the kit's minimum 0.3 um``. Counts must be whole numbers. Thick-gate oxide is drawn over every hv device.

The mirror, the pair and the stack place dummies at both ends of their rows. A dummy sits on its
own Activ with drain, gate and source on the bulk net, so LVS drops it and no signal net touches
its diffusion. These three are drawn inside a guard ring of their bulk's type (a p+ ring around
NMOS, an n-well ring around PMOS), and that ring is their port ``b``. The pair, the stack and the
MIM array take ``ring=False``, which leaves the ring to the block that places them and labels ``b``
on the dummies' tie. The mirror always draws its ring.

The pictures below show one swept size of each primitive. They are rendered by ``doc/render.py``
from the GDS that ``make layouts`` built from the primitives of commit e3e423a, the same GDS that
the sign-off run in `Sign-off results`_ judged.

Current mirror
--------------

``laypix.primitives.mirror.mirror(name, polarity="n", flavour="lv", w=1.0, l=1.0, fingers=2,
ratio=1, dummies=1, ring_contacts=1)``

The mirror is one row of unit fingers of W x L, each on its own Activ. The reference has
``fingers`` fingers and the output has ``ratio`` times as many. They are placed in an order that
reads the same from either end, so both groups have their centroid at the row centre, and each
finger's source and drain are mirrored about that centre. The reference is diode-connected. One
Metal1 strap below the row joins every active gate with the reference drains and is the port
``in``. Sources and outputs run on two Metal2 tracks above the row. The dummies are tied to the
ring on Metal1.

An odd ratio with an odd finger count has no symmetric placement in one row, so it is refused
with both parameters named (``fingers 3 with ratio 5: ...``). Use an even finger count for an odd
ratio. The default of two fingers builds at every ratio.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range (default)
     - meaning
   * - ``polarity``
     -
     - ``"n"`` or ``"p"`` (``"n"``)
     - device type
   * - ``flavour``
     -
     - ``"lv"`` or ``"hv"`` (``"lv"``)
     - device flavour
   * - ``w``
     - um
     - kit minimum or more (1.0)
     - width of one finger
   * - ``l``
     - um
     - kit minimum or more (1.0)
     - channel length
   * - ``fingers``
     -
     - 1 or more (2)
     - fingers of the reference
   * - ``ratio``
     -
     - 1 to 8 (1)
     - N of the ratio 1:N, so the output has N x ``fingers`` fingers
   * - ``dummies``
     -
     - 1 or more (1)
     - dummy fingers at each end of the row
   * - ``ring_contacts``
     -
     - 1 or more (1)
     - contacts across the ring's band

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``in``
     - Metal1
     - reference drain and every gate
   * - ``out``
     - Metal2
     - output drains
   * - ``s``
     - Metal2
     - sources
   * - ``b``
     - Metal1
     - guard ring, bulk and dummies

.. image:: images/mirror_nlv_r3_f2.png
   :alt: layout of mirror_nlv_r3_f2

*mirror_nlv_r3_f2, an sg13_lv NMOS mirror 1:3 with two fingers of 1 um x 1 um in the reference.*

Common-centroid pair
--------------------

``laypix.primitives.pair.pair(name, polarity="n", flavour="lv", w=1.0, l=0.5, fingers=2,
dummies=1, ring=True, ring_contacts=1)``

The pair holds device A (gate ``inp``, drain ``outp``) and device B (gate ``inn``, drain
``outn``) on the common source ``tail``. It is drawn in two rows, and each row holds half of each
device's fingers. The first row places A and B in the order AB, ABBA, ABBAAB and so on, and the
second row swaps A and B, which puts both gate centroids at the same point (cross-quad). Each row
has its two gate tracks below it and its ``tail``, ``outp`` and ``outn`` tracks above it on
Metal2. The tracks are of equal length and symmetric about the centre, and five Metal3 wires join
the rows. With ``ring=False`` the bulk ``b`` is labelled on a Metal1 bar under the first row's
gate tracks, and a PMOS pair is covered by NWell.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range (default)
     - meaning
   * - ``polarity``, ``flavour``
     -
     - as for the mirror (``"n"``, ``"lv"``)
     - device type and flavour
   * - ``w``
     - um
     - kit minimum or more (1.0)
     - width of one finger
   * - ``l``
     - um
     - kit minimum or more (0.5)
     - channel length
   * - ``fingers``
     -
     - even, 2 or more (2)
     - fingers of each device, half in each row
   * - ``dummies``
     -
     - 1 or more (1)
     - dummy fingers at each end of each row
   * - ``ring``
     -
     - ``True`` or ``False`` (``True``)
     - draw the guard ring
   * - ``ring_contacts``
     -
     - 1 or more (1)
     - contacts across the ring's band

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``inp``, ``inn``
     - Metal2
     - gates of A and B
   * - ``outp``, ``outn``
     - Metal2
     - drains of A and B
   * - ``tail``
     - Metal2
     - common source
   * - ``b``
     - Metal1
     - guard ring, bulk and dummies

.. image:: images/pair_nlv_w2_f4.png
   :alt: layout of pair_nlv_w2_f4

*pair_nlv_w2_f4, an sg13_lv NMOS pair with four fingers of 2 um x 1 um per device.*

Cascode stack
-------------

``laypix.primitives.stack.stack(name, polarity="n", flavour="lv", stages=((1.0, 1.0),),
well="ring", dummies=1, ring=True, ring_contacts=1)``

The stack is a series of one to three devices of one finger each, listed from the source up.
Stage 1 has its source on ``s``, the last stage has its drain on ``d``, and the node between
stage k and stage k+1 is the port ``nk``. Adjacent stages of equal width share one diffusion.
Stages of unequal width sit on separate Activ at the kit's spacing and are joined on Metal1. A
stack of one stage is a lone device with its dummies. The dummies are sized as the stage beside
them and joined to a Metal1 bulk bar below the gate pads.

A PMOS stack with ``well="own"`` sits in an n-well of its own, on a net other than VDD if you
wish. Its n-tap lies under the bulk bar and is the port ``b``. The cell keeps 1.8 um of p-well
(NW.b1) from that n-well to its edge, so that a neighbouring well is far enough. With
``ring=True`` a p+ ring surrounds it, and that ring is the port ``sub``. In an hv stack the
thick-gate oxide covers the whole well, tap included, so the NWell encloses the tap by the hv
rule's 0.62 um (NW.e1) instead of the lv rule's 0.24 um (NW.e); the hv PCells draw their own
NWell 0.62 um round each device (NW.c1).

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range (default)
     - meaning
   * - ``polarity``, ``flavour``
     -
     - as for the mirror (``"n"``, ``"lv"``)
     - device type and flavour
   * - ``stages``
     - um
     - 1 to 3 pairs (``((1.0, 1.0),)``)
     - (W, L) of each stage from the source up, each at least the kit minimum
   * - ``well``
     -
     - ``"ring"`` or ``"own"`` (``"ring"``)
     - ``"own"`` puts a PMOS stack in its own n-well, and is refused for NMOS
   * - ``dummies``
     -
     - 1 or more (1)
     - dummies at each end
   * - ``ring``
     -
     - ``True`` or ``False`` (``True``)
     - draw the guard ring
   * - ``ring_contacts``
     -
     - 1 or more (1)
     - contacts across the ring's band

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``d``
     - Metal1
     - drain of the last stage
   * - ``g1`` .. ``gN``
     - Metal1
     - gate of each stage
   * - ``s``
     - Metal1
     - source of stage 1
   * - ``b``
     - Metal1
     - bulk and dummies (the guard ring, the bulk bar without a ring, or the n-tap of an own
       well)
   * - ``n1`` .. ``nN-1``
     - Metal1
     - nodes between stages
   * - ``sub``
     - Metal1
     - p+ ring around an own well, only with ``well="own"`` and ``ring=True``

.. image:: images/stack_nlv_s2.png
   :alt: layout of stack_nlv_s2

*stack_nlv_s2, two sg13_lv NMOS stages of 2 um x 0.5 um on one shared diffusion.*

Guard ring and lone device
--------------------------

``laypix.primitives.ring.draw_ring(cell, kind, inner, contacts=1, port="ring")``

``draw_ring`` draws a closed band around a box into a cell under construction. A p+ ring
(``kind="p"``) is drawn on Activ, pSD, Cont and Metal1. An n-well ring (``kind="n"``) is drawn on
Activ, Cont and Metal1, with one NWell over the ring and everything it encloses, so every PMOS
inside has its bulk tied. The band is 0.30 um wide with one contact across, and each further
contact adds 0.34 um. Its Activ lies 0.31 um (p+) or 0.32 um (n-well) outside the box. The port is
labelled on the bottom side of the Metal1 band. The function returns the band's outer box and its
hole in nm, so that you can run straps from the devices into the band.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range (default)
     - meaning
   * - ``cell``
     -
     - a ``laypix.draw.Cell``
     - cell to draw into
   * - ``kind``
     -
     - ``"p"`` or ``"n"``
     - p+ substrate ring or n-well ring
   * - ``inner``
     - nm
     - a box that is not empty, rounded to the 5 nm grid
     - box to enclose, as (x0, y0, x1, y1), usually ``cell.extent()``
   * - ``contacts``
     -
     - 1 or more (1)
     - contacts across the band
   * - ``port``
     -
     - a port name (``"ring"``)
     - name of the ring's port

``laypix.primitives.ring.ringed_device(name, polarity="n", flavour="lv", w=1.0, l=0.5,
contacts=1)``

``ringed_device`` draws one finger with its gate contact inside the ring of its bulk's type. The
ring is the device's bulk.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range (default)
     - meaning
   * - ``polarity``, ``flavour``
     -
     - as for the mirror (``"n"``, ``"lv"``)
     - device type and flavour
   * - ``w``
     - um
     - kit minimum or more (1.0)
     - device width
   * - ``l``
     - um
     - kit minimum or more (0.5)
     - channel length
   * - ``contacts``
     -
     - 1 or more (1)
     - contacts across the ring's band

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``d``, ``s``
     - Metal1
     - drain and source
   * - ``g``
     - Metal1
     - gate
   * - ``ring``
     - Metal1
     - guard ring and bulk

.. image:: images/ring_n_plv.png
   :alt: layout of ring_n_plv

*ring_n_plv, an n-well ring around one sg13_lv PMOS of 0.16 um x 0.13 um.*

MIM unit array
--------------

``laypix.primitives.mim.mim(name, w=2.0, l=None, rows=2, columns=2, dummies=True, ring=True,
ring_contacts=1)``

The array holds rows x columns equal cap_cmim units of W x L. The bottom plates are joined on one
Metal5 plate, and the top plates on a TopMetal1 strap along each row and one up the last column.
Where the PCell draws a top pad narrower than 1.64 um (TopMetal1's least width), the pad is grown.
The dummy ring places a unit beside every active one around the array, corners included. Each
dummy has its own plates, both on ``b``, and keeps a Metal5 gap of at least 1.41 um from the
active plate, so that no bottom plate merges. A Metal1 frame through the dummies' via stacks ties them, and it is
bridged to the p+ ring. An array without dummies (the CSA's Cf and Cc) sets ``dummies=False``.

Unlike the transistor sizes, a unit side is not rounded. A side off the 5 nm grid is refused,
and a refusal names the side, ``w`` or ``l``. A side that is an odd multiple of 5 nm (the CSA's
feedback unit of 1.775 um) builds: the straps through a unit are centred on the grid point just
below or left of its middle, the same in every unit.

A unit narrower than TopMetal1's least width (1.64 um) has a top pad, and under the last column a
strap, that reach past its MIM. The units of a row are then set apart far enough that this metal
keeps TopMetal1's space to MIM (MIM.e, 0.6 um) from the next unit. That metal also lies over the
bottom plate, which adds to the array's capacitance: a 2 x 2 array of 1.14 x 4.965 um units adds
6.3 % between its plates after extraction at tt, and 7.0 % in the MIM bench at ff_cold, over the
5 % of the specification's ``mim_capacitance`` row. That array is therefore not in the swept set,
and it stays a listed miss
(``tests/test_mim_extracted.py::test_narrow_unit_array_keeps_its_wiring_share``, which extracts it
with ``signoff extract``). In the sign-off run of `Sign-off results`_ a lone unit of that size in
its dummy ring (``mim_w1p14_l4p965_r1c1_d``) reads 3.29 % at tt and 3.64 % at ff_cold, and a
2 x 2 array of 1.775 um units (``mim_w1p775_r2c2_d``) 3.82 % and 4.22 %.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - range (default)
     - meaning
   * - ``w``
     - um
     - 1.14 or more, on the 5 nm grid (2.0)
     - unit width
   * - ``l``
     - um
     - as ``w`` (``None``, which takes ``w``)
     - unit length, with a unit area from 1.3 um2 to 5625 um2
   * - ``rows``, ``columns``
     -
     - 1 or more (2, 2)
     - active units in each direction
   * - ``dummies``
     -
     - ``True`` or ``False`` (``True``)
     - draw the ring of dummy units
   * - ``ring``
     -
     - ``True`` or ``False`` (``True``)
     - draw the p+ guard ring
   * - ``ring_contacts``
     -
     - 1 or more (1)
     - contacts across the ring's band

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``top``
     - TopMetal1
     - top plates
   * - ``bot``
     - Metal5
     - bottom plates
   * - ``b``
     - Metal1
     - guard ring and dummies, or the dummies' frame without a ring. An array with neither has
       no ``b``.

.. image:: images/mim_w3_r3c3_d.png
   :alt: layout of mim_w3_r3c3_d

*mim_w3_r3c3_d, a 3 x 3 array of 3 um x 3 um units inside its dummy ring and p+ ring.*

Swept set
---------

The swept set is listed in ``laypix/primitives/swept.py`` and in ``signoff/primitives.toml``. It
holds 37 cells, each in its guard ring so that every bulk is tied. A name gives the family, the
device type and flavour, then the sizes (``r`` ratio, ``f`` fingers, ``w`` width and ``l`` length
in um with ``p`` for the point, ``s`` stages, ``own`` in its own n-well, ``d`` with dummies).
Six cells hold the failing cases of the random draw of the design review (D1 to D3): lengths and
MIM sides that are odd multiples of 5 nm, the narrow lv mirror and the hv stack in its own well.

.. list-table::
   :header-rows: 1
   :widths: 10 8 82

   * - family
     - cells
     - sizes
   * - mirror
     - 11
     - units of 1 um x 1 um. ``mirror_nlv_r1_f2``, ``mirror_nlv_r3_f2``, ``mirror_nlv_r4_f1``,
       ``mirror_nlv_r8_f1``, ``mirror_plv_r1_f2``, ``mirror_plv_r4_f1``, ``mirror_nhv_r3_f2``,
       ``mirror_nhv_r8_f1``, ``mirror_phv_r1_f2``, ``mirror_phv_r4_f1``; and
       ``mirror_plv_w0p15_l0p13_r6_f5`` at the kit's least lv finger, 1:6 with 5 reference
       fingers (D2)
   * - pair
     - 6
     - ``pair_nlv_w1_f2`` (L 0.5 um), ``pair_nlv_w2_f4`` (L 1 um), ``pair_plv_w1_f4`` (L 0.5 um),
       ``pair_nhv_w1_f2`` (L 1 um), ``pair_phv_w2_f4`` (L 1 um), ``pair_plv_w2p885_l2p475_f2``
       (W 2.885 um, L 2.475 um, D1)
   * - stack
     - 9
     - ``stack_nlv_s1`` (0.5/4), ``stack_nlv_s2`` (2/0.5, 2/0.5), ``stack_nlv_s2_taper`` (2/1,
       1/0.5), ``stack_plv_s2`` (2/2, 2/0.5), ``stack_plv_s1_own`` (4/0.3 in its own n-well),
       ``stack_nhv_s3`` (three of 1/1), ``stack_phv_s2`` (1/1, 1/0.5),
       ``stack_nlv_s2_w1_l0p495`` (1/0.495, 1/0.495 on one diffusion, D1),
       ``stack_phv_own_w4p33_l3p025_w1p445_l1p7`` (4.33/3.025, 1.445/1.7 in its own n-well, D1
       and D3), as W/L in um from the source up
   * - ring
     - 4
     - ``ring_p_nlv`` (0.16/0.13), ``ring_n_plv`` (0.16/0.13), ``ring_p_nhv`` (0.5/0.45),
       ``ring_n_phv`` (0.5/0.4), a p+ or n-well ring around one device of W/L in um
   * - MIM
     - 7
     - ``mim_w2_r2c2_d``, ``mim_w3_r3c3_d``, ``mim_w5_r1c4_d`` with dummies, ``mim_w1p8_r1c1``,
       ``mim_w1p8_r1c2`` without; ``mim_w1p14_l4p965_r1c1_d`` (one 1.14 x 4.965 um unit) and
       ``mim_w1p775_r2c2_d`` (2 x 2 units of 1.775 um, the CSA's feedback unit), both with
       dummies (D1)

Sign-off results
----------------

The figures in this section come from ``signoff run signoff/primitives.toml`` on 2026-12-20, run
on the primitives of commit e3e423a, which added the six cells of D1 to D3 to the swept set. It
gave 93 figures. The last line was::

   SIGNOFF PASS primitives: 6 passed; not applicable: lef, rebuilt, goals

Every cell of the swept set passed DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - family
     - cells
     - drc
     - lvs
     - pex
   * - mirror
     - 11
     - 11 passed
     - 11 passed
     - 11 passed
   * - pair
     - 6
     - 6 passed
     - 6 passed
     - 6 passed
   * - stack
     - 9
     - 9 passed
     - 9 passed
     - 9 passed
   * - ring
     - 4
     - 4 passed
     - 4 passed
     - 4 passed
   * - MIM
     - 7
     - 7 passed
     - 7 passed
     - 7 passed

The benches ran on the netlists of the sign-off's own extraction (resistance and capacitance, and
capacitance only for the MIM arrays, because Magic writes no resistor for a cell without MOS
devices). They ran at three corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (lv, hv)
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.2 V, 3.3 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.14 V, 2.7 V
     - 85 C
     - worst case
   * - ff_cold
     - ff
     - 1.26 V, 3.6 V
     - -40 C
     - best case

The mirror bench compares the output current with N times the input current while the output is
held at the input's drain voltage. The pair bench finds the differential input at which the two
load voltages are equal, with a 20 uA tail and 20 kohm loads. The cascode bench divides the output
resistance of a stack of two or three stages by that of its lower device with the inner node held.
The MIM bench compares the array's capacitance with the unit count times one kit unit simulated
alone in the same deck. Error figures are magnitudes.

Each corner column gives the worst cell of the family at that corner. The worst mirror, pair and
MIM cells are the same at every corner (``mirror_plv_w0p15_l0p13_r6_f5``, ``pair_nlv_w2_f4`` and
``mim_w1p775_r2c2_d``). The least cascode ratio is that of ``stack_nlv_s2`` at tt and ss_hot and
that of ``stack_phv_s2`` at ff_cold.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - worst
     - limit
   * - mirror ratio error (%)
     - 0.0184
     - 0.0163
     - 0.0214
     - 0.0214 at ff_cold
     - at most 1
   * - pair offset (mV)
     - 5.0e-5
     - 5.6e-5
     - 4.3e-5
     - 5.6e-5 at ss_hot
     - at most 0.5
   * - cascode rout ratio
     - 32.3
     - 26.5
     - 34.5
     - 26.5 at ss_hot
     - at least 10 (stretch)
   * - MIM capacitance error (%)
     - 3.82
     - 3.49
     - 4.22
     - 4.22 at ff_cold
     - at most 5

Every MIM array reads above its unit count (1.58 % to 4.22 % over all cells and corners), because
Magic counts TopMetal1 over Metal5 as capacitance between the plates even above the MIM. Small
units read the most, because their 1.64 um TopMetal1 straps and pads cover much of each unit and
cross the gaps between units over the bottom plate.

The six cells added for D1 to D3 read, at tt, ss_hot and ff_cold: ``mirror_plv_w0p15_l0p13_r6_f5``
0.0184, 0.0163 and 0.0214 %; ``pair_plv_w2p885_l2p475_f2`` 2.5e-6, 2.9e-6 and 2.3e-6 mV;
``stack_nlv_s2_w1_l0p495`` a cascode ratio of 33.3, 27.3 and 42.8, and
``stack_phv_own_w4p33_l3p025_w1p445_l1p7`` 704, 1116 and 102, with its upper gate 0.9 V beyond the
lower one (0.6 V for the other hv stacks) so that its narrower upper stage keeps the lower one
saturated; ``mim_w1p14_l4p965_r1c1_d`` 3.29, 3.01 and 3.64 % and ``mim_w1p775_r2c2_d`` 3.82, 3.49
and 4.22 %.

Not judged by this run
~~~~~~~~~~~~~~~~~~~~~~

* The checks lef, rebuilt and goals were not applicable. No block is handed over with a LEF, and
  no ``[[rebuilt]]`` view and no ``[[goal]]`` bound are listed.
* No bench measured the four ring cells, ``stack_nlv_s1`` or ``stack_plv_s1_own``. The cascode
  bench measures stacks of two or three stages, because the ratio of a lone device is 1. These
  six cells were judged by DRC, LVS and extraction only.
* Mismatch was not simulated. The mirror and pair figures above are the systematic errors of the
  extracted layout.
* Antenna rules were not run. Density rules run only on cells that set ``density = true``, and no
  cell of this configuration does.
* ``signoff/pending`` holds no row of this configuration.

Own layout checks
-----------------

``make check-layout``, which ``make test`` runs, reads the GDS written for every swept cell and
nothing of the generator. It checks two things.

Every guard ring must be closed layer by layer and must enclose every device of its cell. The ring is
found by its label on Metal1. On each band layer it must merge into one polygon with exactly one
hole, and that hole must hold every device. pSD and Metal1 are judged only where the ring's Activ
band lies, because Metal1 straps from the ring to the dummies close loops of their own, and in a
MIM array with dummies those loops run round every unit. The band
layers of a p+ ring are Activ, pSD and Metal1. Those of an n-well ring are Activ and Metal1, and
no pSD may lie on its Activ, because the kit's n-well tap draws no implant layer. The n-well ring's
NWell must be one polygon without a hole that covers the ring and every PMOS inside it, because an
NWell island inside the ring would be an untied well.

The gate-area centroids of matched groups must coincide within 5 nm (one grid unit). The groups
are the reference and output fingers of a mirror and the two devices of a pair. The devices are
extracted from the GDS with KLayout, and each finger joins the group of its diffusion net that is
not the common source or tail.

A ``[[fault]]`` of the sign-off plants ``tests/faults/ring_open.patch``, which leaves out the right
side of every ring, and it passes only when ``make check-layout`` fails on the patched layout and
names the ring (``mirror_nlv_r1_f2: ring 'b' (p+) Activ band is open``). The run named in
`Sign-off results`_ caught it.

Random draws of sizes
---------------------

``make draw SEED=N`` draws sizes of every family from the seed N (five of each, or ``COUNT`` of
each), builds them under ``build/draw``, runs ``signoff run`` with ``--only drc,lvs`` on a
configuration of the cells that built, and prints how many were drawn, built, refused, DRC-clean
and LVS-clean, with every refusal and failure and the size that caused it. Widths and lengths are
drawn on the 5 nm grid from the kit's least (one lv width in three under 0.3 um) up to 10 um and
5 um, MIM sides from 1.14 um to 10 um, with random device types, flavours, finger counts, ratios,
stages, own wells, rows, columns and dummies. The draw is a score, not a gate, and CI does not run
it. It fails only when it cannot judge the cells: no report, or a built cell without a DRC or LVS
verdict in it.

The draws of 2026-12-20 on commit f09c2a3:

.. list-table::
   :header-rows: 1

   * - draw
     - drawn
     - built
     - refused
     - DRC-clean
     - LVS-clean
   * - ``make draw SEED=1``
     - 25
     - 25
     - 0
     - 25
     - 25
   * - ``make draw SEED=2``
     - 25
     - 23
     - 2
     - 23
     - 23
   * - ``make draw SEED=3``
     - 25
     - 23
     - 2
     - 23
     - 23
   * - ``make draw SEED=4 COUNT=20``
     - 100
     - 94
     - 6
     - 94
     - 94

Every refusal was a mirror with an odd finger count and an odd ratio, which has no symmetric
placement in one row. An earlier run of the draw of seed 4 with 20 of each family, on the
generators before the MIM spacing of commit e3e423a, built a 3 x 2 array of 1.4 x 2.265 um MIM units
whose column strap came 0.48 um from the next column's MIM, and DRC failed it on MIM.e (0.6 um).
Units narrower than TopMetal1's least width are now set apart for that rule, and
``tests/test_sizes.py::test_narrow_units_keep_topmetal1_space_to_mim`` holds the case.
