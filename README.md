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
| p+ substrate ring or n-well ring around a box | `laypix.primitives.ring.draw_ring` | one, named by the caller |
| lone device in its ring | `laypix.primitives.ring.ringed_device` | `d`, `g`, `s`, `ring` |

The swept set is listed in `laypix/primitives/swept.py` and in `signoff/primitives.toml`. The
mirror bench `benches/mirror.sp` prints the ratio error of every swept mirror.

A mirror places its reference and output fingers in one row that reads the same from either end,
with a dummy at each end. An odd ratio needs an even finger count, and a mirror with an odd ratio
and an odd finger count is refused.
