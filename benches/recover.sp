CSA return to baseline after 10 ke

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
.param leak=1e-21 electrons=10000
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
  alterparam leak = $leakage
  reset
  tran 5n 4.2u

  * Baseline before the hit, and the step of either sign
  meas tran base find v(out) at=190n
  meas tran peak max v(out) from=200n to=2u
  meas tran trough min v(out) from=200n to=2u
  if peak - base >= base - trough
    let band = base + 0.01 * (peak - base)
    let sense = 1
  else
    let band = base - 0.01 * (base - trough)
    let sense = -1
  end

  * Last crossing into 1 % of the step; a run that has not come back by the end reports the whole window
  meas tran final find v(out) at=4.2u
  if sense * (final - band) > 0
    let back = 4.0
    echo "returned = 0"
  else
    if sense > 0
      meas tran back_at when v(out)=$&band fall=last
    else
      meas tran back_at when v(out)=$&band rise=last
    end
    let back = 1e6 * (back_at - 200n)
    echo "returned = 1"
  end
  echo "return_us = $&back"
end
.endc

.end
