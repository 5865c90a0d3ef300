CSA baseline and its shift with detector leakage

* Pixel rails, and the column foot's rails 20 mV wider on both sides
Vdd vdd 0 {vdd}
Vddf vddf 0 {vdd + 0.02}
Vgndf gndf 0 -0.02

* Periphery references at the foot
Iref vddf ibias 0.5u
Ifb vddf ifb 1n
Xbias vdd 0 vddf gndf ibias ifb vbp vcp vbn vfb vbsf csa_bias

* Far pixel of the column, supplied through an ammeter
Vpix vdd vdd_pix 0
Xdut in out vdd_pix 0 vbp vcp vbn vfb vbsf csa

* Detector: 100 fF and a reverse-biased diode carrying the set leakage
.param leak=1e-21 electrons=1000
Cdet in 0 100f
Vdet sub 0 -1
Ddet sub in detector
.model detector d is={leak} n=1 xti=0 eg=1e-6

* Comparator input and its wire
Cload out 0 20f

* Test capacitor, held at rest
XCtest in inj cap_cmim w=1.8u l=1.8u m=1
Vinj inj 0 0

.control
set num_threads=1

* Baseline without leakage
alterparam leak = 1e-21
reset
op
* Keep the baseline in a variable, because each op makes a new plot
let baseline_mv = 1000 * v(out)
set baseline = "$&baseline_mv"
echo "baseline_mv = $&baseline_mv"

* Drain of the feedback replica above its source, held by the level shift
let replica_vds_mv = 1000 * (v(ifb) - v(xbias.inr))
echo "replica_vds_mv = $&replica_vds_mv"

* Shift of the baseline at each leakage
foreach leakage 0.25e-9 0.5e-9 0.75e-9 1e-9
  alterparam leak = $leakage
  reset
  op
  let shift = 1000 * v(out) - $baseline
  let in_mv = 1000 * v(in)
  echo "in_mv = $&in_mv"
  echo "shift_mv = $&shift"
end
.endc

.end
