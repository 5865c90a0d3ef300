Two-stage n stack at 2 uA alone
.lib cornerMOSlv.lib mos_tt
.include stack_nlv_s2.spice
.temp 27

Vsupply vdd 0 1.2
Vg1 g1 0 0
Vstep g2 g1 0.35
Vd d 0 1.0
X1 d g1 g2 0 0 n1 stack_nlv_s2

.control
set num_threads=1
set numdgt=10

* Find g1 at 2 uA, sweeping down from the rail
dc vg1 1.2 0.15 -2m
let drawn = -i(vd)
meas dc gate when drawn = 2e-6 fall = 1
alter vg1 dc = $&gate

* Read both devices at the operating point
op
let lone_gm2 = @n.x1.xm2.nsg13_lv_nmos[gm]
let lone_gmb2 = @n.x1.xm2.nsg13_lv_nmos[gmb]
let lone_gds2 = @n.x1.xm2.nsg13_lv_nmos[gds]
let lone_gds1 = @n.x1.xm1.nsg13_lv_nmos[gds]
let lone_id = -i(vd)
print lone_gm2 lone_gmb2 lone_gds2 lone_gds1 lone_id
.endc

.end
