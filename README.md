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
| `make signoff` | runs `signoff run` on each configuration in `signoff/`, then checks the room of the CSA's `Mr` and its replica in every leak run |
| `make sizing` | sizes the CSA afresh, rewrites `laypix/csa/sizing.yaml` and prints its budgets |
| `make mc` | runs the inject, leak and recover benches on 500 mismatch samples at ss_low and sf_low, -40 and 85 C, prints the least, greatest and sigma of the gain, shift and return and the least room of `Mr` and of the replica, and checks both rooms in every sample (not part of CI) |
| `make study` | runs the CSA's trade study and rewrites `doc/csa_study.csv` (not part of CI) |
| `make leak-range` | finds, at every corner at -40 and 85 C, the leakage at which the CSA's output comes within 100 mV of a rail, and rewrites `doc/csa_leak_range.csv` (not part of CI) |
| `make draw SEED=N` | draws random sizes of every primitive family, builds them under `build/draw`, runs DRC and LVS on them and prints how many built, were refused and came out clean, with each failure; a score, not a gate (not part of CI) |

`.ci/run` does all three from a clean checkout and prints `signoff/pending`.

## Primitives

| primitive | generator | ports | `b` with `ring=False` |
|---|---|---|---|
| current mirror, 1:N for N from 1 to 8, n or p, lv or hv | `laypix.primitives.mirror.mirror` | `in`, `out`, `s`, `b` | Metal1 bar under the gate bar |
| common-centroid differential pair, n or p, lv or hv, an even finger count | `laypix.primitives.pair.pair` | `inp`, `inn`, `outp`, `outn`, `tail`, `b` | Metal1 bar under the first row's gate tracks |
| cascode stack of 1 to 3 series devices, n or p, lv or hv | `laypix.primitives.stack.stack` | `d`, `g1`..`gN`, `s`, `b`, `n1`..`nN-1` (and `sub` in its own n-well) | bulk bar below the gate pads, or the n-tap of its own n-well |
| MIM unit array of cap_cmim units, with or without a ring of dummy units | `laypix.primitives.mim.mim` | `top`, `bot`, `b` | the dummies' Metal1 frame, none without dummies |
| p+ substrate ring or n-well ring around a box | `laypix.primitives.ring.draw_ring` | one, named by the caller | |
| lone device in its ring | `laypix.primitives.ring.ringed_device` | `d`, `g`, `s`, `ring` | always ringed |

Each generator returns the layout and the schematic netlist from one parameter set. Transistor
sizes are in um and are rounded to the 5 nm grid (widths under 0.3 um to 10 nm), and a MIM unit
side off that grid is refused. Every size on the grid at or above the kit's minimum builds, odd
multiples of 5 nm included, or is refused with an error that names the parameter and why. Every
generator with dummies (mirror, pair, stack and MIM array) takes `ring=False`, which leaves the
guard ring to the block that places it and labels the bulk `b` on the dummies' tie. A PMOS
mirror, pair or stack without a ring is covered by one NWell. A stack in its own n-well labels
`b` on its n-tap, and a MIM array with neither ring nor dummies has no `b`.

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
extracted arrays read 1.6 % to 4.2 % above their unit count times one kit unit (`signoff run
signoff/primitives.toml` of 2026-12-20 on commit e3e423a, all three corners). The 2 x 2 array of
1.775 um units (`mim_w1p775_r2c2_d`) reads the most, 4.22 % at ff_cold, because its 1.64 um
TopMetal1 straps cover much of each unit. Units narrower than 1.64 um read more: a 2 x 2 array of
1.14 x 4.965 um units reads 7.0 % at ff_cold, over the 5 % limit, and stays a listed miss
(`tests/test_mim_extracted.py`).

### Blocks

`laypix.block.Block` builds a block from primitives drawn with `ring=False`. It places each one
by its template, whose box holds every drawn shape grown by half of its layer's spacing rule, so
that abutted primitives keep every rule. It draws one guard ring round each group, routes wires on
Metal2 (vertical) and Metal3 (horizontal), and on `finish()` refuses a port or a shared pin that no
wire reaches. The schematic is one flat list of the members' own devices. The GDS holds one cell
for each distinct primitive under the top cell. The swept set holds three blocks, and
`make layouts` writes them with every other cell.

| block | primitives and rings | ports |
|---|---|---|
| `block_mirror_nlv_r2_stack_plv_s2` | NMOS lv mirror 1:2 in a p+ ring, beside a PMOS lv stack of two stages in an n-well ring | `in`, `out`, `g1`, `g2`, `vdd`, `vss` |
| `abut_x_nlv_w0p5_l4` | two NMOS lv devices of W 0.5 um, L 4 um abutted in x, in one p+ ring | `g`, `s`, `d1`, `d2`, `vss` |
| `abut_y_plv_r1_cascode` | PMOS lv mirror 1:1 with a cascode device abutted above it, in one n-well ring | `in`, `out`, `vc`, `vdd` |

The section "Building a block" of the user guide "Layout primitives" describes placement, rings,
wires, refusals and the first block, with its picture, area and mirror-bench figures.

### Own layout checks

`make check-layout` reads each swept cell's GDS and nothing of its generator. A guard ring, found
by its label, must close layer by layer (Activ, pSD and Metal1 for a p+ ring, Activ and Metal1
for an n-well ring) into one band with one hole around every device of the cell. pSD and Metal1
are judged where the Activ band lies, because Metal1 straps to the dummies close loops of their
own. An n-well ring must have no pSD on its Activ and one NWell without holes over the ring and
every PMOS inside it. Where a block draws a ring round each group, each ring is judged round its
own group, so the p+ ring must enclose every NMOS device and the n-well ring every PMOS device.
The gate-area centroids of a mirror's reference and output, and of a pair's two devices, must
coincide within 5 nm. The user guide "Layout primitives" describes the primitives, the blocks and
their sign-off figures, and "Design review" lists every finding of the design review with the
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
on `in` give a positive step on `out`. The "Pixel CSA design guide" explains the chosen point
and the trade study behind it.

`Mf`'s gate is set against the pixel's own input node. The replica `Mfr` is two fingers of
`Mf`'s unit (two series devices of W 1 um and L 4 um), with its gate on `Mf`'s gate `vfb` and its
source on `in`. It carries the pixel's own reference current `iref` (2 nA from the PMOS `Mr`) and
pushes it into `in`. A level shift holds the replica's drain `fmid` above `vfb`. It is a
weak-inversion pair on one source node, the follower `Mls` at a high current density and the diode
`Mld` at a low one (fed by `Mlp`, both sunk by `Msk`), so the thresholds cancel and the shift
follows Ut. This keeps the replica's drain at least 150 mV above its source and leaves `Mr` at
least 100 mV of room below VDD at every corner. `Mf` has half the replica's width on the same gate
and source. It therefore saturates at half of `iref`, the specification's feedback current of
1 nA, and has H = 3 nA less the leakage to spare at rest. No copy of the input node in a shared
cell enters `Mf`'s saturation current.

The bias is split in two cells. `csa_bias` is the column's foot, on the foot's rails: thick-oxide
NMOS mirrors of `ibias` and `ifb` that sink one current for each bias line of a group (a column's
foot holds one pair of diodes and one set of sinks for each group), and a start-up path that
charges the `ifb` diode at power-up and carries nothing once it conducts. `csa_group` sits among
its 16 pixels on their own rails and turns those currents into the bias lines with diodes built
from series units of the pixel's own devices, so that the 20 mV drop along each rail does not move
the pixels' currents. The group part sits in the middle of its pixels, so its farthest pixel's
rails differ from its own by at most 0.57 mV (`make sizing`, against 1 mV allowed). Each line runs
up the column on its own wire of about 1 pF. The `vbp`, `vbsf` and `vbfb` lines reach their diodes
through NMOS cascodes at the group's end, so that the wire sits on a cascode's source and not on a
bias node. `vbp` and `vbsf` are decoupled to VDD, `vcp`, `vbn` and `vbls` to ground.

| port | cell | meaning |
|---|---|---|
| `in`, `out` | `csa` | detector input and follower output |
| `vdd`, `vss` | `csa`, `csa_group` | the pixels' rails |
| `vdd`, `vss` | `csa_bias` | the foot's rails (`vdd` feeds the start-up path alone) |
| `vbp`, `vcp`, `vbn`, `vbsf` | `csa`, `csa_group` | bias lines of `Mp1`, `Mp2`, `Mn3` and `Msb` |
| `vbfb`, `vbls` | `csa`, `csa_group` | gate lines of the pixel's reference source `Mr` and of the level shift's sink `Msk` |
| `lbp`, `lbsf`, `lbfb` | `csa_bias`, `csa_group` | column wires from the foot's sinks to the group's cascodes |
| `vcp` | `csa_bias` | column wire of the `vcp` line, which ends on the group's diode |
| `vbc` | `csa_group` | gate line of the cascodes, wired to the foot's `ibias` |
| `ibias` | `csa_bias` | 0.5 uA reference from the periphery |
| `ifb` | `csa_bias` | 14 nA feedback reference from the periphery |

The ground port is `vss` and never `gnd`, because ngspice takes a net named `gnd` as its node 0,
even a subcircuit's port, which would tie the pixel's ground to the bench's.

### Sizing

`python -m laypix.csa.sizing` (or `make sizing`) sizes the pixel's devices from their currents
(from gm/Id at tt, 27 C where a target is given, or at the width the trade study chose), picks
the largest core capacitance `Cc` whose worst hand rise time stays within 68 % of the limit, sizes
the foot and the group from the pixel, writes `laypix/csa/sizing.yaml`, and prints the hand
budgets (supply current, 1 ke gain, rise time, unshaped ENC with each device's share, shift and
return at the low 3-sigma reference current, and the core's and the follower's headroom) at every
corner and temperature, with the ENC of an input device of a quarter of its width beside the
nominal one. It also prints the column's budget: the group part's current and MIM per pixel
(at most 0.2 uA and 50 um2), the pixels per column within the regulator's 2 mA, the drop
along one group (at most 1 mV), and each column line's capacitance to the substrate, from the
pixels per column times the pixel's height (25 um until the layout gives one) and the Metal3 area
and edge capacitance of the kit's Magic extraction rules. The gm/Id curves come from `laypix/csa/gmid.csv`, which
`python -m laypix.csa.gmid` writes from ngspice runs of the kit's models.
`python -m laypix.csa.schematic --out build/netlist` (part of `make`) writes the `csa`,
`csa_bias` and `csa_group` netlists from `sizing.yaml`; a device of N series units is written as
`Name_1` to `Name_N` from its source up. Both files are generated and are committed with their
generators.

### Benches

The regulator holds the corner's `{vdd}` at the column's foot. Every bench feeds the foot from
`{vdd}` and 0, and the far pixel with its group part 20 mV inside each rail (1.10 V at a 1.14 V
corner). The reference currents reach the foot through PMOS mirrors of kit devices on the foot's
supply, each fed by an ideal current into its diode. Each line from the foot to the far group,
and the cascodes' gate line, is lumped as its wire's capacitance to the foot's ground (`cwire`,
1006.5 fF from `make sizing`). `out` is loaded with 20 fF on the pixel's
ground, and the detector (100 fF and a reverse-biased diode carrying the set leakage, so that its
shot noise is simulated) sits between `in` and the sensor's bias node. Charge is injected by a
voltage step on a cap_cmim test capacitor at 10 ns, and the charge is the integral of the step
source's current.

| bench | figures | what it measures |
|---|---|---|
| `benches/inject.sp` | `gain_uv_per_e`, `rise_ns`, `peak_ns` | step per electron and 10-90 % rise at 200 and 500 e and 1, 2, 5 and 10 ke, at 0 and 1 nA, in 150 ns windows |
| `benches/noise.sp` | `idd_ua`, `enc_e`, `vnoise_uv`, `share_*_e` | supply current of the far pixel and of a near pixel at the foot with its own group part, output noise from 100 Hz to 10 GHz over the gain of a 50 e injection, and each device's share, at 0 and 1 nA |
| `benches/leak.sp` | `baseline_mv`, `shift_mv`, `replica_vds_mv`, `mr_room_mv`, `level_shift_mv`, `ibias_room_mv`, `ifb_room_mv`, `cascode_vds_mv`, `sink_vds_mv` | output at rest on the pixel's ground, its shift at 0.25 to 1 nA, the replica's drain above its source, `Mr`'s room, the level shift, the voltage left across each periphery mirror's output device, and the least drain-source voltage of the group's cascodes and of the foot's sinks |
| `benches/recover.sp` | `return_us` | time from a 10 ke injection until the output is within 1 % of the step of its baseline, at 0 and 1 nA |
| `benches/supply.sp` | `edge_e`, `ground_edge_e` | the far pixel's supply and its group part's, stepped together down and up 10 mV in 1, 10 and 30 ns, and their ground stepped up 1 mV together, at 0 and 1 nA; the largest output move on the pixel's ground over the 50 e gain of the same deck |
| `benches/startup.sp` | `settle_us`, `line_*_na`, `ibias_na`, `ifb_na`, `foot_vdd_na`, `pixel_ua` | both supplies and the references ramped up from zero in 10 us and in 1 ms, at 0 and 1 nA; the time from the ramp's end until the output stays within 2 mV of its rest, and every line's current at the end |

The noise bench prints `enc_e` only where the gain of a 25 e injection agrees with that of 50 e
within 1 % and widening the band by a decade at each end moves the noise by under 2 %. It writes
every device's integrated noise to a file in its run folder, and `benches/noise_shares.py` (the
bench's `post` script) prints each pixel device's share, the foot's, the group's, the
periphery's and the detector's in electrons. A recover run whose output has not come back by the
end of its 4 us window reports the whole window. The ground step moves `in` against the
detector's capacitance, so `ground_edge_e` is about Cd times the step over q (624 e per mV at
100 fF), which budgets the column's ground impedance; no circuit in the pixel removes it.

### Results on the schematic

`signoff run signoff/csa.toml` holds the schematics of `csa`, `csa_bias` and `csa_group` to every
row until the layout exists. Its run of 2026-12-21 on commit abf62b5 gave these worst figures over
the five corners at -40, 27 and 85 C, every charge and both leakages, and over 40 mismatch samples
(at tt for the shift and return rows, at sf_low and ss_low, 85 C for the gain row). The aim is 10 %
inside each binding limit.

| row | limit | aim | worst | where |
|---|---|---|---|---|
| charge gain | at least 20 uV/e | 22 | 21.50 uV/e | sf_low, 85 C, 200 e, no leakage |
| charge gain, 40 samples | at least 20 uV/e | 22 | 20.99 uV/e | sf_low, 85 C, sample 37, 200 e |
| ENC | at most 120 e | 108 | 108.9 e | sf_low, 85 C, 1 nA |
| rise time | at most 25 ns | 22.5 | 21.74 ns | sf_low, 85 C, 10 ke, 1 nA |
| supply current | at most 4 uA | 3.6 | 3.42 uA | ff_high, 85 C, near pixel |
| baseline shift | at most 20 mV | 18 | 13.87 mV | ss_low, 85 C |
| baseline shift, 40 samples | at most 20 mV | 18 | 14.55 mV | tt, 85 C, sample 32 |
| return to baseline | at most 2.5 us | 2.25 | 1.14 us | ss_low, 85 C |
| return, 40 samples | at most 2.5 us | 2.25 | 1.09 us | tt, -40 C, sample 32 |
| supply edge (stretch) | at most 100 e | 50 | 42.8 e | ss_low, 85 C, a 10 mV rise in 1 ns |
| baseline sigma (stretch) | at most 5 mV | | 6.32 mV | tt, 85 C, missed |
| start-up (stretch) | at most 100 us | 20 | 13.2 us | ss_low, 85 C, 1 nA, 10 us ramp |

Every binding row holds its limit. The two gain rows miss their aim by a little, and ENC misses
its aim by 0.9 e. The gain at 200 e falls as `Mf`'s spare current at rest without leakage, H(0),
rises, because `Mf`'s rest conductance H/Ut discharges Cf during the rise. H(0) is the feedback
current plus `iref`. The shift falls as H(0) rises too, about as Ut ln(H(0)/H(1 nA)) with H taken
at 0 and 1 nA of leakage. The specification fixes the feedback current, so the replica's push
`iref` is what is chosen (the section "The trade study" of the "Pixel CSA design guide"). The
column's start-up path brings the far pixel's output within 2 mV of its rest at most 13.2 us
after a 10 us ramp of both supplies, and the cascodes keep a 10 mV step of the pixels' and their
group part's supply at 42.8 e with every line's wire in place. The leak bench's references keep
at least 461 mV of room (`ibias`) and 540 mV (`ifb`) at every corner and temperature, against
the 300 mV the bias cell must leave them. `Mr` keeps at least 350 mV from `fmid` to its supply
(ss_low, -40 C), and the replica's drain stays at least 211 mV above its source (ff_high, 85 C).
The rows stand in `signoff/pending` until the layout is built, because signoff signs off only the
extracted netlist.
