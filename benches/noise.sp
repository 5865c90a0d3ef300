CSA noise, supply current and small-signal gain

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
.param leak=1e-21 electrons=50
Cdet in 0 100f
Vdet sub 0 -1
Ddet sub in detector
.model detector d is={leak} n=1 xti=0 eg=1e-6

* Comparator input and its wire
Cload out 0 20f

* Test capacitor, stepped down at 200 ns to inject electrons
XCtest in inj cap_cmim w=1.8u l=1.8u m=1
Vinj inj 0 dc 0 ac 1 pwl(0 0 200n 0 201n {-electrons * 1.602e-19 / 5.15e-15})

.control
set num_threads=1
set sqrnoise
foreach leakage 1e-21 1e-9
  alterparam leak = $leakage
  alterparam electrons = 50
  reset

  * Current into the pixel's supply at rest
  op
  let idd = 1e6 * i(vpix)
  echo "idd_ua = $&idd"

  * Small-signal gain from 50 e, and from 25 e to show it is small-signal
  tran 0.1n 600n
  meas tran base find v(out) at=190n
  meas tran peak max v(out) from=200n to=600n
  meas tran moved integ i(vinj) from=150n to=600n
  let gain50 = 1e6 * (peak - base) / (abs(moved) / 1.602e-19)
  set gain50 = "$&gain50"
  alterparam electrons = 25
  reset
  tran 0.1n 600n
  meas tran base find v(out) at=190n
  meas tran peak max v(out) from=200n to=600n
  meas tran moved integ i(vinj) from=150n to=600n
  let gain25 = 1e6 * (peak - base) / (abs(moved) / 1.602e-19)
  set gain25 = "$&gain25"
  echo "gain50_uv_per_e = $gain50"
  echo "gain25_uv_per_e = $gain25"

  * Output noise over a decade wider band at each end, to show the band holds it
  noise v(out) vinj dec 10 10 100G 1
  let wide_uv = 1e6 * sqrt(onoise_total)
  set wide_uv = "$&wide_uv"

  * Output noise from 100 Hz to 10 GHz
  noise v(out) vinj dec 20 100 10G 1
  let vnoise_uv = 1e6 * sqrt(onoise_total)
  echo "vnoise_uv = $&vnoise_uv"

  * Write every device's noise for benches/noise_shares.py, which prints the shares in electrons
  print all > noise_shares_$leakage
  echo "gain50_uv_per_e = $gain50" >> noise_shares_$leakage

  * ENC only where 25 e gives the gain of 50 e within 1 % and the wider band moves it by under 2 %
  let enc = vnoise_uv / $gain50
  let gain_error = 100 * abs($gain25 / $gain50 - 1)
  let band_error = 100 * abs($wide_uv / vnoise_uv - 1)
  echo "gain_error_pct = $&gain_error"
  echo "band_error_pct = $&band_error"
  if gain_error < 1 & band_error < 2
    echo "enc_e = $&enc"
  else
    echo "no ENC: the gain or the band check failed"
  end
end
.endc

.end
