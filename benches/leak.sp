CSA baseline and its shift with detector leakage

.param leak=1e-21

* The periphery's feedback reference, the drop from a group part to its farthest pixel, and each column line's
* wire to the foot's ground, from make sizing
.param ifb=14n
.param gdrop=0.57m
.param cwire=1006.5f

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
Ifb fdi 0 {ifb}

* Column foot on the foot's rails; each of its lines runs up the column on its own wire, lumped as its
* capacitance to the foot's ground. The far pixel's group part sits half a group nearer the foot, with rails
* gdrop outside the far pixel's that follow them; the gate line vbc of its cascodes leaves the foot from ibias
Xfoot vddf 0 ibias ifb lbp vcp lbsf lbfb csa_bias
Cwbp lbp 0 {cwire}
Cwcp vcp 0 {cwire}
Cwbsf lbsf 0 {cwire}
Cwbfb lbfb 0 {cwire}
Cwbc ibias 0 {cwire}
Vgdd vddg vddp {gdrop}
Vgss gndp gndg {gdrop}
Xgroup vddg gndg vbp vcp vbn vbsf vbfb vbls lbp lbsf lbfb ibias csa_group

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

* Least drain-source voltage of the lines' cascodes at the group's end, and of the foot's sinks at their wires
let cascode_vds_mv = 1000 * (v(vbp) - v(lbp))
if 1000 * (v(vbsf) - v(lbsf)) < cascode_vds_mv
  let cascode_vds_mv = 1000 * (v(vbsf) - v(lbsf))
end
if 1000 * (v(vbfb) - v(lbfb)) < cascode_vds_mv
  let cascode_vds_mv = 1000 * (v(vbfb) - v(lbfb))
end
let sink_vds_mv = 1000 * v(lbp)
if 1000 * v(vcp) < sink_vds_mv
  let sink_vds_mv = 1000 * v(vcp)
end
if 1000 * v(lbsf) < sink_vds_mv
  let sink_vds_mv = 1000 * v(lbsf)
end
if 1000 * v(lbfb) < sink_vds_mv
  let sink_vds_mv = 1000 * v(lbfb)
end
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "sink_vds_mv = $&sink_vds_mv"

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
