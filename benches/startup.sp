CSA column start-up from zero supplies

.param leak=1e-21 ramp=10u

* The periphery's feedback reference, the drop from a group part to its farthest pixel, and each column line's
* wire to the foot's ground, from make sizing
.param ifb=14n
.param gdrop=0.57m
.param cwire=1006.5f

* Both supplies ramp up from zero in the set time, the far pixel's rails keeping their share of the column's
* drop; the operating point is taken at the end of the ramp
Vramp r 0 dc 1 pwl(0 0 {ramp} 1)
Bddf vddf 0 v = {vdd} * v(r)
Bddp vddp 0 v = ({vdd} - 0.02) * v(r)
Bgndp gndp 0 v = 0.02 * v(r)

* Periphery references: PMOS mirrors on the foot's supply, each fed by an ideal current into its diode that grows
* with the supply until it reaches 1 V
XPbd bdi bdi vddf vddf sg13_lv_pmos w=1u l=4u ng=1 m=2
XPbo ibias bdi vddf vddf sg13_lv_pmos w=1u l=4u ng=1 m=2
Bibias bdi 0 i = 0.5u * min(1, max(0, v(vddf)))
XPfd fdi fdi vddf vddf sg13_lv_pmos w=2u l=16u ng=1 m=1
XPfo ifb fdi vddf vddf sg13_lv_pmos w=2u l=16u ng=1 m=1
Bifb fdi 0 i = {ifb} * min(1, max(0, v(vddf)))

* Column foot on the foot's rails, with an ammeter on its supply, on each reference input and on each line.
* Each line runs up the column on its own wire, lumped as its capacitance to the foot's ground. The far pixel's
* group part sits half a group nearer the foot, with rails gdrop outside the far pixel's that follow them; the
* gate line vbc of its cascodes leaves the foot from ibias
Vfoot vddf vddft 0
Vibias ibias ibiasf 0
Vifb ifb ifbf 0
Xfoot vddft 0 ibiasf ifbf lbpf vcpf lbsff lbfbf csa_bias
Vlbp lbpf lbp 0
Vlcp vcpf vcp 0
Vlbsf lbsff lbsf 0
Vlbfb lbfbf lbfb 0
Cwbp lbp 0 {cwire}
Cwcp vcp 0 {cwire}
Cwbsf lbsf 0 {cwire}
Cwbfb lbfb 0 {cwire}
Cwbc ibiasf 0 {cwire}
Vgdd vddg vddp {gdrop}
Vgss gndp gndg {gdrop}
Xgroup vddg gndg vbp vcp vbn vbsf vbfb vbls lbp lbsf lbfb ibiasf csa_group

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
foreach leakage 1e-21 1e-9
  alterparam leak = $leakage
  foreach slope 10u 1m
    alterparam ramp = $slope

    * Rest point with both supplies up: the output, each line's current and the foot's own supply current
    reset
    op
    let rest = v(out) - v(gndp)
    set rest = "$&rest"
    let rest_bp = -1e9 * i(vlbp)
    let rest_cp = -1e9 * i(vlcp)
    let rest_bsf = -1e9 * i(vlbsf)
    let rest_bfb = -1e9 * i(vlbfb)
    set rest_bp = "$&rest_bp"
    set rest_cp = "$&rest_cp"
    set rest_bsf = "$&rest_bsf"
    set rest_bfb = "$&rest_bfb"

    * From zero, both supplies and the references ramp up; the run goes on 200 us past the ramp's end, in steps
    * of at most a hundredth of the ramp and 1 us
    let tstop = $slope + 200u
    let tstep = $slope / 100
    if tstep > 1u
      let tstep = 1u
    end
    set tstop = "$&tstop"
    set tstep = "$&tstep"
    tran $tstep $tstop uic

    * Settling: the last time the output crosses 2 mV from its rest, counted from the ramp's end. An output
    * that ends outside the band has no such crossing to measure, so it is never asked for
    let dev = abs(v(out) - v(gndp) - $rest)
    meas tran dev_end find dev at=$tstop
    let settle_us = -1
    if dev_end < 2m
      meas tran crossed when dev=2m cross=last
      let settle_us = 1e6 * (crossed - $slope)
      if settle_us < 0
        let settle_us = 0
      end
    end
    let ramp_us = 1e6 * $slope
    echo "ramp_us = $&ramp_us"

    * Each line's current, the references' and the start-up path's at the end, in nA, and the far pixel's in uA
    meas tran end_bp find i(vlbp) at=$tstop
    meas tran end_cp find i(vlcp) at=$tstop
    meas tran end_bsf find i(vlbsf) at=$tstop
    meas tran end_bfb find i(vlbfb) at=$tstop
    meas tran end_ibias find i(vibias) at=$tstop
    meas tran end_ifb find i(vifb) at=$tstop
    meas tran end_foot find i(vfoot) at=$tstop
    meas tran end_pixel find i(vpix) at=$tstop
    let line_bp_na = -1e9 * end_bp
    let line_cp_na = -1e9 * end_cp
    let line_bsf_na = -1e9 * end_bsf
    let line_bfb_na = -1e9 * end_bfb
    let ibias_na = 1e9 * end_ibias
    let ifb_na = 1e9 * end_ifb
    let foot_vdd_na = 1e9 * end_foot
    let pixel_ua = 1e6 * end_pixel
    echo "line_bp_na = $&line_bp_na"
    echo "line_cp_na = $&line_cp_na"
    echo "line_bsf_na = $&line_bsf_na"
    echo "line_bfb_na = $&line_bfb_na"
    echo "ibias_na = $&ibias_na"
    echo "ifb_na = $&ifb_na"
    echo "foot_vdd_na = $&foot_vdd_na"
    echo "pixel_ua = $&pixel_ua"

    * The figure only where the output ends within 2 mV of its rest and every line within 2 % of its rest current
    let off_bp = abs(line_bp_na / $rest_bp - 1)
    let off_cp = abs(line_cp_na / $rest_cp - 1)
    let off_bsf = abs(line_bsf_na / $rest_bsf - 1)
    let off_bfb = abs(line_bfb_na / $rest_bfb - 1)
    if settle_us >= 0 & off_bp < 0.02 & off_cp < 0.02 & off_bsf < 0.02 & off_bfb < 0.02
      echo "settle_us = $&settle_us"
    else
      echo "not settled: the output or a line's current is off its rest at the end"
    end
  end
end
.endc

.end
