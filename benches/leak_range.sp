CSA leakage range up to a rail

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

* Set the first step, its factor, the ceiling and the margin to a rail. Each op makes a new plot, so the
* search keeps its state in variables, and compares with lt and gt because ngspice reads > as a redirection
set leakage = 0.5e-9
set factor = 1.5
set ceiling = 100e-9
set margin = 0.1

* Check the baseline without leakage
alterparam leak = 1e-21
reset
op
let top = v(vdd_pix) - v(out)
let bottom = v(out) - v(gndp)
if top lt $margin or bottom lt $margin
  echo "Error: out is within 100 mV of a rail without leakage"
end
set low = 1e-21
set high = 0

* Step the leakage up until out is within 100 mV of a rail
repeat 14
  let over = $leakage - $ceiling
  if over gt 0
    break
  end
  alterparam leak = $leakage
  reset
  op
  let top = v(vdd_pix) - v(out)
  let bottom = v(out) - v(gndp)
  let out_mv = 1000 * (v(out) - v(gndp))
  echo "step at $leakage A: out $&out_mv mV above gndp"
  if top lt $margin or bottom lt $margin
    set high = $leakage
    break
  end
  set low = $leakage
  let next = $leakage * $factor
  set leakage = "$&next"
end

* Narrow the crossing down to 1 % by halving the bracket's ratio
let found = $high
if found eq 0
  echo "Error: out stays more than 100 mV inside both rails up to the ceiling of $ceiling A"
else
  repeat 12
    let ratio = $high / $low
    if ratio le 1.01
      break
    end
    let middle = sqrt($high * $low)
    set leakage = "$&middle"
    alterparam leak = $leakage
    reset
    op
    let top = v(vdd_pix) - v(out)
    let bottom = v(out) - v(gndp)
    if top lt $margin or bottom lt $margin
      set high = $leakage
    else
      set low = $leakage
    end
    echo "bracket from $low A to $high A"
  end

  * Print the least leakage found within 100 mV and its rail
  alterparam leak = $high
  reset
  op
  let top = v(vdd_pix) - v(out)
  let bottom = v(out) - v(gndp)
  let ratio = $high / $low
  if ratio gt 1.01
    echo "Error: the bracket from $low A to $high A is still wider than 1 %"
  else
    let leak_range_na = 1e9 * $high
    let leak_range_rail = 1
    if bottom lt top
      let leak_range_rail = -1
    end
    echo "leak_range_na = $&leak_range_na"
    echo "leak_range_rail = $&leak_range_rail"
  end
end
.endc

.end
