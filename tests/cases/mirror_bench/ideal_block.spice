* Ideal stand-in of block_mirror_nlv_r2_stack_plv_s2 (needs ideal_mirror)
* Stack stand-in: the first gate steers gm * (v(vdd) - v(g1)) from vdd into out, and nothing else
* drives out, so the bench's gate loop alone sets out; g2 only has to exist. Every ampere into vdd
* leaves at out, so the block's vdd current is exactly its mirror's copy of the reference, with g1
* at vdd - copy / gm (0.8 V for 4 uA at 1.2 V).
.subckt ideal_stack out g1 g2 vdd params: gm=10u
Gsteer vdd out vdd g1 {gm}
.ends ideal_stack

* An ideal 1:gain mirror sinking the stack stand-in's current
.subckt ideal_block in out g1 g2 vdd vss params: gain=2
Xmirror in out vss vss ideal_mirror gain={gain}
Xstack out g1 g2 vdd ideal_stack
.ends ideal_block
