* Ideal differential pairs with a built-in input offset
* Each side conducts g times its gate-to-tail drive; A's gate is taken offset volts below inp,
* so the two drain currents are equal at v(inp) - v(inn) = offset.

.subckt ideal_npair inp inn outp outn tail b params: offset=0 g=200u
Voffset inp gate_a {offset}
Ga outp tail gate_a tail {g}
Gb outn tail inn tail {g}
Rbulk b tail 1e15
.ends ideal_npair

.subckt ideal_ppair inp inn outp outn tail b params: offset=0 g=200u
Voffset inp gate_a {offset}
Ga tail outp tail gate_a {g}
Gb tail outn tail inn {g}
Rbulk b tail 1e15
.ends ideal_ppair
