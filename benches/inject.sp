CSA charge gain and rise time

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

* Test capacitor, stepped down at 200 ns to inject electrons
XCtest in inj cap_cmim w=1.8u l=1.8u m=1
Vinj inj 0 pwl(0 0 200n 0 201n {-electrons * 1.602e-19 / 5.15e-15})

.control
set num_threads=1
foreach leakage 1e-21 1e-9
  foreach charge 1000 2000 5000 10000
    alterparam leak = $leakage
    alterparam electrons = $charge
    reset
    tran 0.1n 1.2u

    * Step from the baseline to the peak, per electron of the source's charge
    meas tran base find v(out) at=190n
    meas tran peak max v(out) from=200n to=1.2u
    meas tran moved integ i(vinj) from=150n to=600n
    let injected = abs(moved) / 1.602e-19
    let step_mv = 1000 * (peak - base)
    let gain = 1e6 * (peak - base) / injected
    echo "step_mv_$charge = $&step_mv"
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
