CSA output excursion on supply and ground edges of the far pixel

.param leak=1e-21 electrons=0 edge=1n dsupply=0 dground=0

* The periphery's feedback reference, the drop from a group part to its farthest pixel, and each column line's
* wire to the foot's ground, from make sizing
.param ifb=14n
.param gdrop=0.57m
.param cwire=1006.5f

* Column foot on the corner's rails, and the far pixel 20 mV inside each rail
Vddf vddf 0 {vdd}
Vddp vddp 0 pwl(0 {vdd - 0.02} 10n {vdd - 0.02} {10n + edge} {vdd - 0.02 + dsupply})
Vgndp gndp 0 pwl(0 0.02 10n 0.02 {10n + edge} {0.02 + dground})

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

* Test capacitor, stepped down at 10 ns to inject electrons for the gain
XCtest in inj cap_cmim w=1.8u l=1.8u m=1
Vinj inj 0 pwl(0 0 10n 0 11n {-electrons * 1.602e-19 / 5.15e-15})

.control
set num_threads=1
foreach leakage 1e-21 1e-9
  alterparam leak = $leakage

  * Small-signal gain of this deck from 50 e, on the pixel's ground
  alterparam electrons = 50
  alterparam dsupply = 0
  alterparam dground = 0
  reset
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
  echo "gain50_uv_per_e = $gain50"

  * Supply of the far pixel and its group part stepped down and up 10 mV at 10 ns
  alterparam electrons = 0
  foreach rise 1n 10n 30n
    alterparam edge = $rise
    foreach step -0.01 0.01
      alterparam dsupply = $step
      reset
      tran 2n 1u
      let moved = v(out) - v(gndp)
      meas tran base find moved at=9n
      meas tran high max moved from=10n to=1u
      meas tran low min moved from=10n to=1u
      * Largest move from the baseline, with its sign, and its size in electrons of this deck's gain
      if high - base >= base - low
        let edge_mv = 1000 * (high - base)
      else
        let edge_mv = 1000 * (low - base)
      end
      let edge_e = 1000 * abs(edge_mv) / $gain50
      let edge_ns = 1e9 * $rise
      let step_mv = 1000 * $step
      echo "edge_ns = $&edge_ns"
      echo "step_mv = $&step_mv"
      echo "edge_mv = $&edge_mv"
      echo "edge_e = $&edge_e"
    end
  end

  * Ground of the far pixel and its group part stepped up 1 mV in 1 ns, against the detector's capacitance
  alterparam edge = 1n
  alterparam dsupply = 0
  alterparam dground = 0.001
  reset
  tran 2n 1u
  let moved = v(out) - v(gndp)
  meas tran base find moved at=9n
  meas tran high max moved from=10n to=1u
  meas tran low min moved from=10n to=1u
  if high - base >= base - low
    let ground_edge_mv = 1000 * (high - base)
  else
    let ground_edge_mv = 1000 * (low - base)
  end
  let ground_edge_e = 1000 * abs(ground_edge_mv) / $gain50
  echo "ground_edge_mv = $&ground_edge_mv"
  echo "ground_edge_e = $&ground_edge_e"
end
.endc

.end
