# laypix

laypix is a Python library of laygo2 layout primitives for the IHP SG13G2 open PDK. Each
generator draws a cell from SG13_dev PCells and writes its schematic netlist from the same
parameters. The library is proved on the in-pixel charge-sensitive amplifier of a monolithic pixel
detector and, later, on the regulator and discriminator around it.

## Setting up

You need the kit in `$PDK_ROOT/ihp-sg13g2`, Python 3.11, and KLayout, Magic, Netgen and ngspice on
your PATH. The sign-off tool `signoff` must be on your PATH too. It judges every cell, and only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
listed in `signoff/pending`.

    python3 -m venv .venv
    .venv/bin/pip install -e .

## Building and testing

| command | what it does |
|---|---|
| `make` | writes every swept cell's GDS and schematic netlist into `build/` |
| `make test` | runs the tests (pytest) |
| `make signoff` | runs `signoff run` on each configuration in `signoff/` |

`.ci/run` does all three from a clean checkout and prints `signoff/pending`.

## Primitives

| primitive | generator | ports |
|---|---|---|
| current mirror, 1:N for N from 1 to 8, n or p, lv or hv | `laypix.primitives.mirror.mirror` | `in`, `out`, `s`, `b` |
| common-centroid differential pair, n or p, lv or hv, an even finger count | `laypix.primitives.pair.pair` | `inp`, `inn`, `outp`, `outn`, `tail`, `b` |
| cascode stack of 1 to 3 series devices, n or p, lv or hv | `laypix.primitives.stack.stack` | `d`, `g1`..`gN`, `s`, `b`, `n1`..`nN-1` (and `sub` in its own n-well) |
| MIM unit array of cap_cmim units, with or without a ring of dummy units | `laypix.primitives.mim.mim` | `top`, `bot`, `b` |
| p+ substrate ring or n-well ring around a box | `laypix.primitives.ring.draw_ring` | one, named by the caller |
| lone device in its ring | `laypix.primitives.ring.ringed_device` | `d`, `g`, `s`, `ring` |

Each generator returns the layout and the schematic netlist from one parameter set. Sizes are in
um and are rounded to the 5 nm grid. The pair, stack and MIM generators take `ring=False`, which
leaves the guard ring to the block and labels the bulk `b` on the dummies' tie. A stack in its own
n-well labels `b` on its n-tap, and a MIM array with neither ring nor dummies has no `b`.

The swept set is listed in `laypix/primitives/swept.py` and in `signoff/primitives.toml`.
`laypix.tech` holds a laygo2 template over each SG13_dev PCell the library places (`nmos`,
`pmos`, `nmosHV`, `pmosHV`, `cmim`, `rppd`), with the PCell's real bbox and pins.

### Current mirror

A mirror places its reference and output fingers in one row that reads the same from either end,
with a dummy at each end. An odd ratio needs an even finger count, and a mirror with an odd ratio
and an odd finger count is refused.

### Differential pair

The pair is drawn in two rows. The first row holds device A and B fingers in the order AB, ABBA
or ABBAAB, and the second row holds the same order with A and B swapped, so the gate centroids of
both devices coincide. Device A has its gate on `inp` and its drain on `outp`, and device B has its
gate on `inn` and its drain on `outn`. Half of each device's fingers sit in each row, so the finger
count must be even.

### Cascode stack

Stages are listed from the source up. Stage 1 has its source on `s`, the last stage has its drain
on `d`, and the node between stage k and k+1 is the port `nk`. Adjacent stages of equal W share
one diffusion. Stages of unequal W sit on separate Activ at the kit's spacing and are joined on
Metal1. A PMOS stack with `well="own"` sits in an n-well of its own, tied to `b` by its own n-tap,
with 1.8 um (NW.b1) of p-well from that n-well to the cell's edge, so that a neighbouring cell's
well is far enough. Its p+ substrate ring is the port `sub`.

### MIM unit array

Bottom plates are joined on Metal5 and top plates on TopMetal1 straps. Dummy units have their own
plates, both on `b`, at least 1.41 um from the active units so that no bottom plate merges. The
CSA's Cf and Cc are drawn without dummies. The MIM cells are extracted with `parasitics = "c"`,
because Magic's resistance extraction writes no resistor for a cell without MOS devices.

Magic counts TopMetal1 over Metal5 as capacitance between the plates even above the MIM, so the
extracted arrays read 1.6 % to 3.2 % above their unit count times one kit unit (`signoff run
signoff/primitives.toml`, all three corners). The smallest
units show the most, because the TopMetal1 straps must be 1.64 um wide.

### Benches

| bench | figure | what it measures |
|---|---|---|
| `benches/mirror.sp` | `ratio_error_pct` | output current against ratio times input current, output held at the input's drain voltage |
| `benches/pair.sp` | `offset_mv` | differential input at which the two load voltages are equal, with a 20 uA tail and 20 kohm loads |
| `benches/cascode.sp` | `rout_ratio` | output resistance of a stack of two or three stages over that of its lower device with the inner node held |
| `benches/mim.sp` | `cap_error_pct` | capacitance between the plates against the unit count times one kit unit in the same deck |

Every error figure is printed as a magnitude, because a signed error of -5 % would meet a lone
maximum of 1 %.
