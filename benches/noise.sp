CSA noise, supply current and small-signal gain

.param leak=1e-21 electrons=50

* The periphery's feedback reference, the drop from a group part to its farthest pixel, and each column line's
* wire to the foot's ground, from make sizing
.param ifb=14n
.param gdrop=0.57m
.param cwire=1006.5f cwiren=14.3f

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

* Near pixel at the column's foot, with a foot share on the foot's rails and a second group part half a group
* away, with rails gdrop inside the foot's and lines half a group long
XPbo2 ibiasn bdi vddf vddf sg13_lv_pmos w=1u l=4u ng=1 m=2
XPfo2 ifbn fdi vddf vddf sg13_lv_pmos w=2u l=16u ng=1 m=1
Xfootn vddf 0 ibiasn ifbn lbpn vcpn lbsfn lbfbn csa_bias
Cwbpn lbpn 0 {cwiren}
Cwcpn vcpn 0 {cwiren}
Cwbsfn lbsfn 0 {cwiren}
Cwbfbn lbfbn 0 {cwiren}
Cwbcn ibiasn 0 {cwiren}
Vgddn vddf vddgn {gdrop}
Vgssn gndgn 0 {gdrop}
Xgroupn vddgn gndgn vbpn vcpn vbnn vbsfn vbfbn vblsn lbpn lbsfn lbfbn ibiasn csa_group
Vpixn vddf vdd_near 0
Xnear inn outn vdd_near 0 vbpn vcpn vbnn vbsfn vbfbn vblsn csa
Cdetn inn sub 100f
Ddetn sub inn detector
Cloadn outn 0 20f

* Test capacitor of the far pixel, stepped down at 10 ns to inject electrons
XCtest in inj cap_cmim w=1.8u l=1.8u m=1
Vinj inj 0 dc 0 ac 1 pwl(0 0 10n 0 11n {-electrons * 1.602e-19 / 5.15e-15})

.control
set num_threads=1
set sqrnoise
foreach leakage 1e-21 1e-9
  alterparam leak = $leakage
  alterparam electrons = 50
  reset

  * Current into each pixel's supply at rest, the far pixel first
  op
  let idd_far = 1e6 * i(vpix)
  let idd_near = 1e6 * i(vpixn)
  echo "idd_ua = $&idd_far"
  echo "idd_ua = $&idd_near"

  * Small-signal gain from 50 e, and from 25 e to show it is small-signal
  tran 0.5n 200n
  meas tran base find v(out) at=9n
  meas tran peak max v(out) from=10n to=200n
  meas tran peak_at max_at v(out) from=10n to=200n
  meas tran moved integ i(vinj) from=5n to=200n
  if peak_at > 190n
    echo "error: the 50 e output peaks too near the end of its window"
  end
  let gain50 = 1e6 * (peak - base) / (abs(moved) / 1.602e-19)
  set gain50 = "$&gain50"
  alterparam electrons = 25
  reset
  tran 0.5n 200n
  meas tran base find v(out) at=9n
  meas tran peak max v(out) from=10n to=200n
  meas tran moved integ i(vinj) from=5n to=200n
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
