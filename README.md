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

The kit's PCell library prints `Warning: Python package 'psutil' not found!` once for each process
that loads it. The library uses psutil only to read the names of the calling processes, to decide
the `#ifdef KLAYOUT` blocks of some of its PCells. None of the PCells that laypix places (`nmos`,
`pmos`, `nmosHV`, `pmosHV`, `cmim`, `rppd`) has such a block, so their geometry does not depend
on psutil, and laypix does not install it. `tests/test_tech.py` fails if one of them gains such
a block.

## Building and testing

| command | what it does |
|---|---|
| `make` | writes every swept cell's GDS and schematic netlist, and the CSA's schematics, into `build/` |
| `make check-layout` | checks every swept cell's guard rings and matched centroids from its GDS, one line per cell |
| `make test` | runs `make check-layout`, then the tests (pytest) |
| `make doc-images` | renders the pictures of `doc/primitives.rst` from the built GDS |
| `make signoff` | runs `signoff run` on each configuration in `signoff/` |
| `make sizing` | sizes the CSA afresh, rewrites `laypix/csa/sizing.yaml` and prints its budgets |
| `make mc` | runs the leak and recover benches on 500 mismatch samples (not part of CI) |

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

Each generator returns the layout and the schematic netlist from one parameter set. Transistor
sizes are in um and are rounded to the 5 nm grid, and a MIM unit side off that grid is refused. The pair, stack and MIM generators take `ring=False`, which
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
signoff/primitives.toml`, all three corners). The array of 2 um units with dummies
(`mim_w2_r2c2_d`) reads the most, 3.24 % at ff_cold, because its 1.64 um TopMetal1 straps cover
much of each unit.

### Own layout checks

`make check-layout` reads each swept cell's GDS and nothing of its generator. A guard ring, found
by its label, must close layer by layer (Activ, pSD and Metal1 for a p+ ring, Activ and Metal1
for an n-well ring) into one band with one hole around every device of the cell. pSD and Metal1
are judged where the Activ band lies, because Metal1 straps to the dummies close loops of their
own. An n-well ring must have no pSD on its Activ and one NWell without holes over the ring and
every PMOS inside it. The gate-area centroids of a mirror's reference and output, and of a pair's
two devices, must coincide within 5 nm. `doc/primitives.rst` describes the primitives and their
sign-off figures, and `doc/design_review.rst` lists every finding of the design review with the
test or run that covers it.

### Benches

| bench | figure | what it measures |
|---|---|---|
| `benches/mirror.sp` | `ratio_error_pct` | output current against ratio times input current, output held at the input's drain voltage |
| `benches/pair.sp` | `offset_mv` | differential input at which the two load voltages are equal, with a 20 uA tail and 20 kohm loads |
| `benches/cascode.sp` | `rout_ratio` | output resistance of a stack of two or three stages over that of its lower device with the inner node held |
| `benches/mim.sp` | `cap_error_pct` | capacitance between the plates against the unit count times one kit unit in the same deck |

Every error figure is printed as a magnitude, because a signed error of -5 % would meet a lone
maximum of 1 %.

## Pixel CSA

The CSA is a folded cascode with an NMOS input (`Min`), a PMOS current source (`Mp1`) and
cascode (`Mp2`), an NMOS core load (`Mn3`), a weak-inversion NMOS feedback device (`Mf`) beside
the feedback capacitor `Cf`, a core-node capacitor `Cc`, and a PMOS source follower (`Msf`, alone
in its own n-well on `out`) with its current source (`Msb`, in the VDD well). Electrons collected
on `in` give a positive step on `out`.

| port | cell | meaning |
|---|---|---|
| `in`, `out` | `csa` | detector input and follower output |
| `vdd`, `gnd` | `csa`, `csa_bias` | the pixel's rails |
| `vbp`, `vcp`, `vbn`, `vfb`, `vbsf` | `csa`, `csa_bias` | bias lines of `Mp1`, `Mp2`, `Mn3`, `Mf` and `Msb` |
| `vddf`, `gndf` | `csa_bias` | the rails at the column's foot |
| `ibias` | `csa_bias` | 0.5 uA reference from the periphery, into the foot's NMOS mirror |
| `ifb` | `csa_bias` | 1 nA feedback reference from the periphery |

`csa_bias` holds two parts. Its foot part sits at the bottom of the column on the foot's rails
and turns `ibias` into cascoded current sinks and sources. Those currents run up the column and
are turned into bias voltages by its group part, which sits among the pixels on their own rails,
so that the 20 mV drop along each rail does not move the pixel's currents. The group part also
holds a replica of the pixel's core whose input node `inr` copies `in`, and the feedback replica
`Mfr` (two series halves of `Mf`'s unit, so `Mf` saturates at K = 4 times `ifb`), whose source sits
on `inr` and whose drain a level shift holds well above its source. Every bias line, `inr` and the
replica's drain have about 1 pF of MIM.

### Sizing

`python -m laypix.csa.sizing` (or `make sizing`) sizes every device from its current and gm/Id at
tt, 27 C, picks the largest core capacitance `Cc` whose worst hand rise time stays within 62 % of
the limit, writes `laypix/csa/sizing.yaml`, and prints the hand budgets (supply current, 1 ke gain,
rise time, unshaped ENC with each device's share, shift and return at the low 3-sigma feedback
current, and the core's and the follower's headroom) at every corner and temperature, with the
ENC of an input device of a quarter of its width beside the nominal one. The gm/Id curves come
from `laypix/csa/gmid.csv`, which `python -m laypix.csa.gmid` writes from ngspice runs of the
kit's models. `python -m laypix.csa.schematic --out build/netlist` (part of `make`) writes the
`csa` and `csa_bias` netlists from `sizing.yaml`. Both files are generated and are committed
with their generators.

### Own layout checks

`make check-layout` reads each swept cell's GDS and nothing of its generator. A guard ring, found
by its label, must close layer by layer (Activ, pSD and Metal1 for a p+ ring, Activ and Metal1
for an n-well ring) into one band with one hole around every device of the cell. pSD and Metal1
are judged where the Activ band lies, because Metal1 straps to the dummies close loops of their
own. An n-well ring must have no pSD on its Activ and one NWell without holes over the ring and
every PMOS inside it. The gate-area centroids of a mirror's reference and output, and of a pair's
two devices, must coincide within 5 nm. `doc/primitives.rst` describes the primitives and their
sign-off figures, and `doc/design_review.rst` lists every finding of the design review with the
test or run that covers it.

### Benches

Every bench feeds the pixel from `{vdd}` and the bias cell's foot 20 mV wider on both rails,
loads `out` with 20 fF, and puts the detector on `in` (100 fF and a reverse-biased diode carrying
the set leakage, so that its shot noise is simulated). Charge is injected by a voltage step on a
cap_cmim test capacitor, and the charge is the integral of the step source's current.

| bench | figures | what it measures |
|---|---|---|
| `benches/inject.sp` | `gain_uv_per_e`, `rise_ns` | step per electron and 10-90 % rise at 1, 2, 5 and 10 ke, at 0 and 1 nA leakage |
| `benches/noise.sp` | `idd_ua`, `enc_e`, `vnoise_uv`, `share_*_e` | supply current at rest, output noise from 100 Hz to 10 GHz over the gain of a 50 e injection, and each device's share, at 0 and 1 nA |
| `benches/leak.sp` | `baseline_mv`, `shift_mv` | output at rest, and its shift at 0.25, 0.5, 0.75 and 1 nA |
| `benches/recover.sp` | `return_us` | time from a 10 ke injection until the output is within 1 % of the step of its baseline, at 0 and 1 nA |

The noise bench prints `enc_e` only where the gain of a 25 e injection agrees with that of 50 e
within 1 % and widening the band by a decade at each end moves the noise by under 2 %. It writes
every device's integrated noise to a file in its run folder, and `benches/noise_shares.py` (the
bench's `post` script) prints each pixel device's share, the bias cell's and the detector's in
electrons, so the shares do not depend on device names. A recover run whose output has not come
back by the end of its 4 us window reports the whole window. The leak bench also prints
`replica_vds_mv`, the feedback replica's drain above its source, which the tests hold at 150 mV or
more at every corner at 85 C, where it is least.

### Results on the schematic

`signoff run signoff/csa.toml` holds the schematic of `csa` and `csa_bias` to every row until the
layout exists. Its run of the committed sizing gave these worst figures over the five corners at
-40, 27 and 85 C, and over 40 mismatch samples at tt for the two mismatch rows.

| row | limit | worst | where |
|---|---|---|---|
| charge gain | at least 20 uV/e | 21.1 uV/e | sf_low, 85 C, 1 ke |
| ENC | at most 120 e | 110.7 e | sf_low, 85 C, 1 nA |
| rise time | at most 25 ns | 18.7 ns | ss_low, 85 C |
| supply current | at most 4 uA | 3.78 uA | ff_high, 85 C |
| baseline shift | at most 20 mV | 10.6 mV | ss_low, 85 C |
| return to baseline | at most 2.5 us | 0.78 us | ss_low, 27 C |
| baseline shift, 40 samples | at most 20 mV | 13.7 mV | tt, 85 C |
| return, 40 samples | at most 2.5 us | 1.20 us | tt, -40 C |
| baseline sigma (stretch) | at most 5 mV | 4.86 mV | tt, 85 C |

The rows stand in `signoff/pending` until the layout is built, because signoff signs off only the
extracted netlist. `make mc` ran the same schematic on 500 mismatch samples at tt. Every sample
held both mismatch rows, with a worst shift of 17.2 mV and a worst return of 1.87 us, both in one
sample at -40 C, and a baseline sigma of 4.77 mV at 85 C.
