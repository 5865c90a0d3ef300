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
NMOS, an n-well ring around PMOS), and that ring is their port ``b``. Every generator with dummies
(the mirror, the pair, the stack and the MIM array) takes ``ring=False``, which leaves the ring to
the block that places it (`Building a block`_) and labels ``b`` on the dummies' tie. The lone
ringed device always draws its ring, because the ring is what that cell shows.

The pictures below show one swept size of each primitive and one block. They are rendered by
``doc/render.py`` from the GDS that ``make layouts`` built on commit eb18c36, the same GDS that the
sign-off run in `Sign-off results`_ judged.

Current mirror
--------------

``laypix.primitives.mirror.mirror(name, polarity="n", flavour="lv", w=1.0, l=1.0, fingers=2,
ratio=1, dummies=1, ring=True, ring_contacts=1)``

The mirror is one row of unit fingers of W x L, each on its own Activ. The reference has
``fingers`` fingers and the output has ``ratio`` times as many. They are placed in an order that
reads the same from either end, so both groups have their centroid at the row centre, and each
finger's source and drain are mirrored about that centre. The reference is diode-connected. One
Metal1 strap below the row joins every active gate with the reference drains and is the port
``in``. Sources and outputs run on two Metal2 tracks above the row. The dummies are tied to the
ring on Metal1. With ``ring=False`` the dummies are joined by a Metal1 bar under the gate bar,
which carries ``b``, and a PMOS mirror is covered by one NWell.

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
     - guard ring, bulk and dummies, or the dummies' bar without a ring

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
them and joined to a Metal1 bulk bar below the gate pads. A PMOS stack with ``ring=False`` and
``well="ring"`` is covered by one NWell.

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

Building a block
----------------

``laypix.block.Block(name, ports)``

A block is one cell built from primitives. You draw each primitive with ``ring=False``, place it
by its template, draw one guard ring round each group of primitives that shares a bulk, join the
ports with wires and call ``finish()``. The result is a ``Built`` with a layout and a schematic,
as a primitive's is. ``ports`` gives the block's ports in the order of its subcircuit.

Placing primitives
~~~~~~~~~~~~~~~~~~

``Built.template()`` returns a built primitive as a laygo2 ``NativeInstanceTemplate`` whose pins
are its ports. The template's box is a keep-out box. It holds every drawn shape of the cell, the
PCells' own shapes included, grown by half of the spacing rule of its layer, so two templates
placed edge to edge keep every spacing rule between them. ``laypix.tech.SPACING`` names the rule
of each layer (Act.b, 0.21 um, for Activ). The template's origin is the lower left of its
keep-out box. A PMOS stack with ``well="own"`` grows its NWell by NW.b1 less half of NW.b instead,
so that it keeps 1.8 um from the well of any template placed against it. Note that laygo2's own
bounding box of a design is only the union of its instances, and primitives placed by it merge
Activ (finding B5 of the design review).

``place(built, name, xy, nets)`` places the template with laygo2's ``Design.place`` and returns the
member. ``xy`` is the lower left of the keep-out box in nm and must lie on the 5 nm placement
grid. ``nets`` maps the primitive's ports to block nets. A port left out of ``nets`` becomes a net
of the member's own, named ``<member>_<port>``, so the inner node ``n1`` of a stack placed as
``S`` is ``S_n1``. Members of one primitive share one template. ``beside(member, built, side)``
gives the ``xy`` at which a primitive's template abuts a placed member on the ``"right"``,
``"left"``, ``"above"`` or ``"below"``. Side by side, the lower edges of the two keep-out boxes are
level, and above or below, their left edges are.

A member's ``pin(port)`` returns the layer and box of its pin in block coordinates, and its
``extent`` is the box of its drawn shapes. You work out placements and the points of wires from
them.

Drawing rings
~~~~~~~~~~~~~

``ring(kind, members, net)`` draws one guard ring round a group of members, a p+ ring with
``kind="p"`` or an n-well ring with ``kind="n"``. It is drawn by ``draw_ring`` (`Guard ring and
lone device`_) round the box of the members' drawn shapes rather than their keep-out boxes, so it
keeps the same clearance as a primitive's own ring. An n-well ring fills NWell over its whole
inside, so every PMOS bulk in it is tied (finding B2 of the design review). The net must be a
port of the block, and it is labelled on the ring. A net can have one ring only. The call returns
the ring's outer box and its hole.

Without a ring, a generator draws no Activ outside its devices and their dummies, except the
n-tap of a stack in its own well. Its bulk ``b`` is labelled on the dummies' tie, which you wire
to the ring. A PMOS mirror, pair or stack without a ring is covered by one NWell, which the
block's n-well ring fills round.

.. list-table::
   :header-rows: 1

   * - primitive
     - ``b`` without a ring
   * - mirror
     - Metal1 bar under the gate bar
   * - pair
     - Metal1 bar under the first row's gate tracks
   * - stack
     - Metal1 bulk bar below the gate pads, or the n-tap of its own well
   * - MIM array
     - Metal1 frame through the dummies, and no ``b`` without dummies

Routing wires
~~~~~~~~~~~~~

``wire(net, points, start=None, end=None)`` draws one wire of a net through a list of points in
nm with laygo2's ``Design.route``. Every run between two points must be straight. The wire is
drawn on Metal2 where it runs vertically and on Metal3 where it runs horizontally, with a Via2 at
each bend. The tracks of its routing grid are the wire's own x and y positions. A wire must start
and end with a vertical run, so that both ends are on Metal2.

Each end is one of these:

* ``None``, an open end, such as a port wire that stops at the outer edge of a ring.
* ``(member, port)``, an end on the member's pin. A Via1 (laygo2's ``Design.via``) joins it to a
  Metal1 pin, and on a Metal2 pin (the mirror's ``s`` and ``out`` tracks) the wire overlaps the
  pin directly.
* ``"ring"``, an end on the band of the net's ring, joined by a Via1.

The end point must lie on the pin or the band, and the pin must be on the wire's net.

Finishing the block
~~~~~~~~~~~~~~~~~~~

``finish()`` checks the wiring, labels the ports and writes the schematic. A block port that no
wire reaches is refused. So is a member's pin that no wire reaches when its net also reaches
another pin, a block port or a ring. Every port is labelled on Metal2 over the first wire of its
net in the top cell, and a ring's net is labelled on the ring. The schematic is one flat list of
kit devices taken from the members' own schematics, each named ``X<member>_<device>`` (``XM_O`` is
the output device of the member ``M``). It is never read from the layout, so LVS compares every
device of the block with its W, L and fingers.

Each refusal raises ``laypix.tech.ParameterError``. The messages below come from a small test
block ``blk`` with the members ``A`` and ``B``.

.. list-table::
   :header-rows: 1

   * - refused
     - message
   * - a placement off the grid
     - ``blk.B: (3, 0) is off the 5 nm placement grid``
   * - two different primitives of one name
     - ``blk: two different primitives are both named dev``
   * - a ring on a net that is no port
     - ``blk: ring net 'vdd' is not a port of the block``
   * - a second ring on one net
     - ``blk: net vss has a ring already``
   * - a run that is not straight
     - ``blk: wire of g from (0, 0) to (100, 100) is not one straight run``
   * - a wire that starts or ends across
     - ``blk: a wire of g must start and end with a vertical run``
   * - an end off its pin
     - ``blk: wire of g ends at (6730, 570), off the pin of A.g1 (7230, 570, 7440, 1000)``
   * - an end on a pin of another net
     - ``blk: A.g1 is on g, not on vss``
   * - a port that no wire reaches
     - ``blk: port s is reached by no wire``
   * - a pin on a shared net that no wire reaches
     - ``blk: port A.b (net vss) is reached by no wire``

Writing the block
~~~~~~~~~~~~~~~~~

You write the ``Built`` that ``finish()`` returns with ``write_gds`` and ``schematic.write``, as
for a primitive. The GDS is hierarchical. The top cell holds the rings, the wires, the routing
vias as plain shapes and the port labels. Each distinct primitive is one cell named after it, so
two members of one primitive are two instances of one cell, and the SG13_dev PCell variants sit
under these cells. Labels are in the top cell only. ``make layouts`` writes the blocks of the
swept set into ``build/gds`` and ``build/netlist`` like every other cell.

A mirror feeding a stack
~~~~~~~~~~~~~~~~~~~~~~~~

``laypix.primitives.composed.mirror_stack`` builds ``block_mirror_nlv_r2_stack_plv_s2`` of the
swept set. An sg13_lv NMOS mirror 1:2 (W 1 um, L 1 um, two reference and four output fingers)
sinks the current of an sg13_lv PMOS stack of two stages (W 2 um, L 0.5 um each). The mirror sits
on the left in a p+ ring on ``vss`` and the stack on the right in an n-well ring on ``vdd``. The
n-well ring's NWell lies one NW.f (0.24 um) from the Activ of the p+ ring, and the stack's lowest
drawn shape is level with the mirror's. Shortened, the code reads:

.. code-block:: python

   from laypix.block import Block, end_reach, ring_reach
   from laypix.primitives.mirror import mirror
   from laypix.primitives.stack import stack
   from laypix.tech import GRID, rules

   name = "block_mirror_nlv_r2_stack_plv_s2"
   sink = mirror(f"{name}_mirror", "n", "lv", 1.0, 1.0, fingers=2, ratio=2, ring=False)
   source = stack(f"{name}_stack", "p", "lv", ((2.0, 0.5), (2.0, 0.5)), ring=False)
   block = Block(name, ["in", "out", "g1", "g2", "vdd", "vss"])

   # Mirror on the left in its p+ ring
   m = block.place(sink, "M", (0, 0), nets={"in": "in", "out": "out", "s": "vss", "b": "vss"})
   p_outer, p_hole = block.ring("p", [m], "vss")

   # Stack on the right, its n-well ring one NW.f from the p+ ring
   template = source.template()
   x = p_outer[2] + rules()["NW_f"] + ring_reach("n") - template.extent[0]
   y = m.extent[1] - template.extent[1]
   s = block.place(source, "S", (GRID * -(-x // GRID), y),
                   nets={"s": "vdd", "d": "out", "b": "vdd", "g1": "g1", "g2": "g2"})
   n_outer, n_hole = block.ring("n", [s], "vdd")

   # Wires, their points taken from the pins
   block.wire("vss", [(x_s, y_s), (x_s, ring_y)], start=("M", "s"), end="ring")
   block.wire("out", [(x_o, y_o), (x_o, across), (x_d, across), (x_d, y_d)],
              start=("M", "out"), end=("S", "d"))
   block.wire("g1", [(x_g, y_g), (x_g, n_outer[3] - end_reach())], start=("S", "g1"))

   built = block.finish()

``ring_reach("n")`` is the distance from a ring's inner box to the outer edge of its NWell. The
mirror's output runs up on Metal2, across both rings on Metal3 and down onto the stack's drain.
The sources and dummies of both groups land on their rings. The wires of ``in``, ``g1`` and
``g2`` stop at the outer edge of their ring, where a wire of the enclosing design can reach them.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``in``
     - Metal2
     - mirror reference (the mirror's ``in``)
   * - ``out``
     - Metal2
     - mirror output and stack drain
   * - ``g1``, ``g2``
     - Metal2
     - gates of the stack's two stages
   * - ``vdd``
     - Metal1
     - n-well ring, stack source, bulk and dummies
   * - ``vss``
     - Metal1
     - p+ ring, mirror source, bulk and dummies

.. image:: images/block_mirror_nlv_r2_stack_plv_s2.png
   :alt: layout of block_mirror_nlv_r2_stack_plv_s2

*block_mirror_nlv_r2_stack_plv_s2, the NMOS mirror in its p+ ring (left) and the PMOS stack in
its n-well ring (right), joined by the Metal3 wire of out across both rings.*

In the sign-off run of `Sign-off results`_, LVS matched the block's 6 devices and 6 ports. The
block's area below is that of the same run. It is 20 % more than the same mirror and stack need
when each is drawn alone in its own ring. The other two rows are the boxes of the cells that the
generators of commit eb18c36 draw.

.. list-table::
   :header-rows: 1

   * - layout
     - area (um2)
   * - the block
     - 121.20
   * - mirror and stack, each in its own ring
     - 64.03 + 36.91 = 100.94
   * - mirror and stack with ``ring=False``
     - 46.74 + 18.67 = 65.42

The block's box is as tall as the stack's n-well ring over its whole width. The mirror's bulk bar
under its gate bar also makes the p+ ring 0.46 um taller than the mirror's own ring.

The mirror bench holds the block's ``out`` at the voltage of its ``in`` by steering ``g1``, with
``g2`` at vdd - 0.9 V, and reads the stack's current at the block's ``vdd``. On the extracted
netlist of the same run the ratio error was 0.0082 % at tt, 0.0039 % at ss_hot and 0.0138 % at
ff_cold, against the 1 % limit of the ``mirror_ratio`` row.

Blocks of the swept set
~~~~~~~~~~~~~~~~~~~~~~~

The swept set holds three blocks. ``abut_x_nlv_w0p5_l4`` is a feedback device and its replica,
with the sizes of finding B5. Its two devices are stacks of one stage placed side by side by
their templates, with their gates joined on ``g`` and their sources on ``s``. In the sign-off run
it takes 93.36 um2, against 2 x 48.32 um2 for two such devices each in its own ring
(``stack_nlv_s1``). In ``abut_y_plv_r1_cascode`` the cascode device is placed above the mirror by
their templates, and the mirror's output feeds the cascode's source. It takes 100.42 um2 in the
same run.

.. list-table::
   :header-rows: 1

   * - block
     - primitives
     - ring
     - ports
   * - ``block_mirror_nlv_r2_stack_plv_s2``
     - NMOS lv mirror 1:2 beside a PMOS lv stack of two stages
     - p+ on ``vss``, n-well on ``vdd``
     - ``in``, ``out``, ``g1``, ``g2``, ``vdd``, ``vss``
   * - ``abut_x_nlv_w0p5_l4``
     - two NMOS lv devices of W 0.5 um, L 4 um, abutted in x
     - p+ on ``vss``
     - ``g``, ``s``, ``d1``, ``d2``, ``vss``
   * - ``abut_y_plv_r1_cascode``
     - PMOS lv mirror 1:1 (W 1 um, L 1 um, two fingers) with a PMOS lv cascode device (W 1 um,
       L 0.5 um) abutted above it
     - n-well on ``vdd``
     - ``in``, ``out`` (cascode drain), ``vc`` (cascode gate), ``vdd``

Swept set
---------

The swept set is listed in ``laypix/primitives/swept.py`` and in ``signoff/primitives.toml``. It
holds 40 cells. Each of the 37 primitives is drawn in its own guard ring, and each of the three
blocks draws the rings round its primitives, so every bulk is tied. A name gives the family, the device type and
flavour, then the sizes (``r`` ratio, ``f`` fingers, ``w`` width and ``l`` length in um with ``p``
for the point, ``s`` stages, ``own`` in its own n-well, ``d`` with dummies).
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
   * - block
     - 3
     - ``block_mirror_nlv_r2_stack_plv_s2``, ``abut_x_nlv_w0p5_l4``, ``abut_y_plv_r1_cascode``,
       described in `Blocks of the swept set`_

Sign-off results
----------------

The figures in this section come from ``signoff run signoff/primitives.toml`` on 2026-12-20, run
on commit eb18c36, which added the three blocks to the swept set. It judged 40 cells, and its
benches gave 96 figures. The last line was::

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
   * - block
     - 3
     - 3 passed
     - 3 passed
     - 3 passed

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
     - 0.0179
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
0.0184, 0.0179 and 0.0214 %; ``pair_plv_w2p885_l2p475_f2`` 2.5e-6, 2.9e-6 and 2.3e-6 mV;
``stack_nlv_s2_w1_l0p495`` a cascode ratio of 33.3, 27.3 and 42.8, and
``stack_phv_own_w4p33_l3p025_w1p445_l1p7`` 704, 1116 and 102, with its upper gate 0.9 V beyond the
lower one (0.6 V for the other hv stacks) so that its narrower upper stage keeps the lower one
saturated; ``mim_w1p14_l4p965_r1c1_d`` 3.29, 3.01 and 3.64 % and ``mim_w1p775_r2c2_d`` 3.82, 3.49
and 4.22 %.

The mirror bench solves every mirror of its deck in one operating point. In the earlier run on
commit e3e423a, whose deck held no block, ``mirror_plv_w0p15_l0p13_r6_f5`` read 0.0163 % at ss_hot
on the same layout. This run's ss_hot deck gives 0.0163 % again when the block is left out of it.
The block's own figures are given in `A mirror feeding a stack`_.

Not judged by this run
~~~~~~~~~~~~~~~~~~~~~~

* The checks lef, rebuilt and goals were not applicable. No block is handed over with a LEF, and
  no ``[[rebuilt]]`` view and no ``[[goal]]`` bound are listed.
* No bench measured the four ring cells, ``stack_nlv_s1``, ``stack_plv_s1_own``,
  ``abut_x_nlv_w0p5_l4`` or ``abut_y_plv_r1_cascode``. The cascode bench measures stacks of two or
  three stages, because the ratio of a lone device is 1. These eight cells were judged by DRC,
  LVS and extraction only.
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
NWell island inside the ring would be an untied well. A block that draws a ring round each group
is judged ring by ring, so its p+ ring must enclose every NMOS device and its n-well ring every
PMOS device. Every ring of the three blocks passes on the GDS of commit eb18c36.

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
