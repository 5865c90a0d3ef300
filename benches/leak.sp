CSA baseline and its shift with detector leakage

.param leak=1e-21

* Drop from a group part to its farthest pixel, from make sizing
.param gdrop=0.57m

* Column foot on the corner's rails, and the far pixel 20 mV inside each rail
Vddf vddf 0 {vdd}
Vddp vddp 0 {vdd - 0.02}
Vgndp gndp 0 0.02

* Periphery references: PMOS mirrors on the foot's supply, each fed by an ideal current into its diode
XPbd bdi bdi vddf vddf sg13_lv_pmos w=1u l=4u ng=1 m=2
XPbo ibias bdi vddf vddf sg13_lv_pmos w=1u l=4u ng=1 m=2
Ibias bdi 0 0.5u
XPfd fdi fdi vddf vddf sg13_lv_pmos w=2u l=16u ng=1 m=1
XPfo ifb fdi vddf vddf sg13_lv_pmos w=2u l=16u ng=1 m=1
Ifb fdi 0 1n

* Column foot, and the far pixel's group part half a group nearer the foot, with rails gdrop outside the
* far pixel's that follow them
Xfoot 0 ibias ifb vbp vcp vbsf vbfb csa_bias
Vgdd vddg vddp {gdrop}
Vgss gndp gndg {gdrop}
Xgroup vddg gndg vbp vcp vbn vbsf vbfb vbls csa_group

* Far pixel, supplied through an ammeter
Vpix vddp vdd_pix 0
Xdut in out vdd_pix gndp vbp vcp vbn vbsf vbfb vbls csa

* Detector between in and the sensor's bias node, with a reverse-biased diode carrying the set leakage
Vdet sub 0 -1
Cdet in sub 100f
Ddet sub in detector
.model detector d is={leak} n=1 xti=0 eg=1e-6

* Comparator input and its wire, on the pixel's ground
Cload out gndp 20f

* Test capacitor, held at rest
XCtest in inj cap_cmim w=1.8u l=1.8u m=1
Vinj inj 0 0

.control
set num_threads=1

* Baseline without leakage, on the pixel's ground
alterparam leak = 1e-21
reset
op
* Keep the baseline in a variable, because each op makes a new plot
let baseline_mv = 1000 * (v(out) - v(gndp))
set baseline = "$&baseline_mv"
echo "baseline_mv = $&baseline_mv"

* Feedback replica's drain above its source, held by the level shift
let replica_vds_mv = 1000 * (v(xdut.fmid) - v(in))
echo "replica_vds_mv = $&replica_vds_mv"

* Room of the pixel's reference source Mr, from fmid to the pixel's supply
let mr_room_mv = 1000 * (v(vdd_pix) - v(xdut.fmid))
echo "mr_room_mv = $&mr_room_mv"

* Level shift from fmid down to the feedback gate vfb
let level_shift_mv = 1000 * (v(xdut.fmid) - v(xdut.vfb))
echo "level_shift_mv = $&level_shift_mv"

* Room left across each periphery mirror's output device
let ibias_room_mv = 1000 * (v(vddf) - v(ibias))
let ifb_room_mv = 1000 * (v(vddf) - v(ifb))
echo "ibias_room_mv = $&ibias_room_mv"
echo "ifb_room_mv = $&ifb_room_mv"

* Shift of the baseline at each leakage
foreach leakage 0.25e-9 0.5e-9 0.75e-9 1e-9
  alterparam leak = $leakage
  reset
  op
  let shift = 1000 * (v(out) - v(gndp)) - $baseline
  let in_mv = 1000 * (v(in) - v(gndp))
  echo "in_mv = $&in_mv"
  echo "shift_mv = $&shift"
end
.endc

.end
