CSA charge gain and rise time

.param leak=1e-21 electrons=1000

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

* Test capacitor, stepped down at 10 ns to inject electrons
XCtest in inj cap_cmim w=1.8u l=1.8u m=1
Vinj inj 0 pwl(0 0 10n 0 11n {-electrons * 1.602e-19 / 5.15e-15})

.control
set num_threads=1
foreach leakage 1e-21 1e-9
  foreach charge 200 500 1000 2000 5000 10000
    alterparam leak = $leakage
    alterparam electrons = $charge
    reset
    tran 0.5n 120n

    * Step from the baseline to the peak, per electron of the source's charge
    meas tran base find v(out) at=9n
    meas tran peak max v(out) from=10n to=120n
    meas tran peak_at max_at v(out) from=10n to=120n
    meas tran moved integ i(vinj) from=5n to=120n
    let injected = abs(moved) / 1.602e-19
    let step_mv = 1000 * (peak - base)
    let gain = 1e6 * (peak - base) / injected
    let peak_ns = 1e9 * (peak_at - 10n)

    * A peak in the window's last 10 ns may still be rising, so the run is void
    if peak_at > 110n
      echo "error: the output peaks at $&peak_ns ns, too near the end of the window"
    end
    echo "step_mv_$charge = $&step_mv"
    echo "peak_ns = $&peak_ns"
    echo "gain_uv_per_e = $&gain"

    * 10-90 % of the step, on its first rising edge
    let level10 = base + 0.1 * (peak - base)
    let level90 = base + 0.9 * (peak - base)
    meas tran t10 when v(out)=$&level10 rise=1
    meas tran t90 when v(out)=$&level90 rise=1
    let rise = 1e9 * (t90 - t10)
    echo "rise_ns = $&rise"
  end
end
.endc

.end
