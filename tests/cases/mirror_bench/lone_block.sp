Block's n mirror 1:2 at 1 uA per reference finger alone, its stack off
.lib cornerMOSlv.lib mos_tt
.include block_mirror_nlv_r2_stack_plv_s2.spice
.temp 27

* The stack's gates at vdd and vdd - 0.9 V, its current read at the block's vdd
Vsupply vdd 0 1.2
Vstack vdd supply 0
Vcascode g2 0 0.3
Iref vdd in 2u
Xblock in out vdd g2 supply 0 block_mirror_nlv_r2_stack_plv_s2
Vout out 0 0

.control
set num_threads=1
set numdgt=10

* Find the reference drain voltage
op

* Hold the output there; the mirror sinks what the holding source and the (off) stack give out
let held = v(in)
alter vout dc = held
op
let block_iout = i(vstack) - i(vout)
let block_istack = i(vstack)
let block_vin = v(in)
let block_vout = v(out)
print block_iout block_istack block_vin block_vout
.endc

.end
