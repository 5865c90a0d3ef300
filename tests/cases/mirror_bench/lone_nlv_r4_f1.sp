Mirror 1:4 at 1 uA alone
.lib cornerMOSlv.lib mos_tt
.include mirror_nlv_r4_f1.spice
.temp 27

Vsupply vdd 0 1.2
Iref vdd in 1u
Xmirror in out 0 0 mirror_nlv_r4_f1
Vout out 0 0

.control
set num_threads=1
set numdgt=10

* Find the reference drain voltage
op

* Hold the output there and read its current
let held = v(in)
alter vout dc = held
op
let lone_iout = -i(vout)
let lone_vin = v(in)
let lone_vout = v(out)
print lone_iout lone_vin lone_vout
.endc

.end
