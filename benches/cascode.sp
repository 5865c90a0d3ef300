Cascode stack output resistance

* Single-stage stacks are left out, because a lone device's ratio is 1 by definition.
* Each stack is placed twice on the same gates. Copy a is driven at d for the stack's rout.
* Copy b is driven at n1 through a held source for the lower device's rout, and at d by
* the same step, so that a stack whose n1 is d still reads 1.

* Supplies and gate steps
* Keep the steps at 0.35 V (lv) and 0.6 V (hv), and 0.9 V (step_own) for the hv own-well stack,
* whose upper stage is narrower, so every stage stays saturated at every corner, at least 0.13 V
* above its saturation voltage (the own-well stack's lower stage by 0.16 V at ss, 85 C).
Vdd vdd 0 {vdd}
Vdd_hv vdd_hv 0 {vdd_hv}
.param step_lv=0.35 step_hv=0.6 step_own=0.9

* stack_nlv_s2: 2 uA, s on ground, d held 0.2 V under vdd
Vg1_nlv_s2 g1_nlv_s2 0 {vdd/2}
Vstep2_nlv_s2 g2_nlv_s2 g1_nlv_s2 {step_lv}
Vda_nlv_s2 da_nlv_s2 0 dc {vdd - 0.2} ac 1
Vsa_nlv_s2 sa_nlv_s2 0 0
Xa_nlv_s2 da_nlv_s2 g1_nlv_s2 g2_nlv_s2 sa_nlv_s2 0 n1a_nlv_s2 stack_nlv_s2
Vdb_nlv_s2 db_nlv_s2 0 dc {vdd - 0.2} ac 1
Vsb_nlv_s2 sb_nlv_s2 0 0
Xb_nlv_s2 db_nlv_s2 g1_nlv_s2 g2_nlv_s2 sb_nlv_s2 0 n1b_nlv_s2 stack_nlv_s2
Vhold_nlv_s2 hold_nlv_s2 0 dc 0 ac 1
Rhold_nlv_s2 hold_nlv_s2 n1b_nlv_s2 1e15

* stack_nlv_s2_taper: 2 uA, s on ground, d held 0.2 V under vdd
Vg1_nlv_s2_taper g1_nlv_s2_taper 0 {vdd/2}
Vstep2_nlv_s2_taper g2_nlv_s2_taper g1_nlv_s2_taper {step_lv}
Vda_nlv_s2_taper da_nlv_s2_taper 0 dc {vdd - 0.2} ac 1
Vsa_nlv_s2_taper sa_nlv_s2_taper 0 0
Xa_nlv_s2_taper da_nlv_s2_taper g1_nlv_s2_taper g2_nlv_s2_taper sa_nlv_s2_taper 0 n1a_nlv_s2_taper stack_nlv_s2_taper
Vdb_nlv_s2_taper db_nlv_s2_taper 0 dc {vdd - 0.2} ac 1
Vsb_nlv_s2_taper sb_nlv_s2_taper 0 0
Xb_nlv_s2_taper db_nlv_s2_taper g1_nlv_s2_taper g2_nlv_s2_taper sb_nlv_s2_taper 0 n1b_nlv_s2_taper stack_nlv_s2_taper
Vhold_nlv_s2_taper hold_nlv_s2_taper 0 dc 0 ac 1
Rhold_nlv_s2_taper hold_nlv_s2_taper n1b_nlv_s2_taper 1e15

* stack_nhv_s3: 1 uA, s on ground, d held 0.2 V under vdd_hv
Vg1_nhv_s3 g1_nhv_s3 0 {vdd_hv/2}
Vstep2_nhv_s3 g2_nhv_s3 g1_nhv_s3 {step_hv}
Vstep3_nhv_s3 g3_nhv_s3 g2_nhv_s3 {step_hv}
Vda_nhv_s3 da_nhv_s3 0 dc {vdd_hv - 0.2} ac 1
Vsa_nhv_s3 sa_nhv_s3 0 0
Xa_nhv_s3 da_nhv_s3 g1_nhv_s3 g2_nhv_s3 g3_nhv_s3 sa_nhv_s3 0 n1a_nhv_s3 n2a_nhv_s3 stack_nhv_s3
Vdb_nhv_s3 db_nhv_s3 0 dc {vdd_hv - 0.2} ac 1
Vsb_nhv_s3 sb_nhv_s3 0 0
Xb_nhv_s3 db_nhv_s3 g1_nhv_s3 g2_nhv_s3 g3_nhv_s3 sb_nhv_s3 0 n1b_nhv_s3 n2b_nhv_s3 stack_nhv_s3
Vhold_nhv_s3 hold_nhv_s3 0 dc 0 ac 1
Rhold_nhv_s3 hold_nhv_s3 n1b_nhv_s3 1e15

* stack_plv_s2: 2 uA, s on vdd, d held 0.2 V over ground
Vg1_plv_s2 vdd g1_plv_s2 {vdd/2}
Vstep2_plv_s2 g1_plv_s2 g2_plv_s2 {step_lv}
Vda_plv_s2 da_plv_s2 0 dc 0.2 ac 1
Vsa_plv_s2 vdd sa_plv_s2 0
Xa_plv_s2 da_plv_s2 g1_plv_s2 g2_plv_s2 sa_plv_s2 vdd n1a_plv_s2 stack_plv_s2
Vdb_plv_s2 db_plv_s2 0 dc 0.2 ac 1
Vsb_plv_s2 vdd sb_plv_s2 0
Xb_plv_s2 db_plv_s2 g1_plv_s2 g2_plv_s2 sb_plv_s2 vdd n1b_plv_s2 stack_plv_s2
Vhold_plv_s2 hold_plv_s2 0 dc 0 ac 1
Rhold_plv_s2 hold_plv_s2 n1b_plv_s2 1e15

* stack_phv_s2: 1 uA, s on vdd_hv, d held 0.2 V over ground
Vg1_phv_s2 vdd_hv g1_phv_s2 {vdd_hv/2}
Vstep2_phv_s2 g1_phv_s2 g2_phv_s2 {step_hv}
Vda_phv_s2 da_phv_s2 0 dc 0.2 ac 1
Vsa_phv_s2 vdd_hv sa_phv_s2 0
Xa_phv_s2 da_phv_s2 g1_phv_s2 g2_phv_s2 sa_phv_s2 vdd_hv n1a_phv_s2 stack_phv_s2
Vdb_phv_s2 db_phv_s2 0 dc 0.2 ac 1
Vsb_phv_s2 vdd_hv sb_phv_s2 0
Xb_phv_s2 db_phv_s2 g1_phv_s2 g2_phv_s2 sb_phv_s2 vdd_hv n1b_phv_s2 stack_phv_s2
Vhold_phv_s2 hold_phv_s2 0 dc 0 ac 1
Rhold_phv_s2 hold_phv_s2 n1b_phv_s2 1e15

* stack_nlv_s2_w1_l0p495: 1 uA, s on ground, d held 0.2 V under vdd
Vg1_nlv_s2_w1_l0p495 g1_nlv_s2_w1_l0p495 0 {vdd/2}
Vstep2_nlv_s2_w1_l0p495 g2_nlv_s2_w1_l0p495 g1_nlv_s2_w1_l0p495 {step_lv}
Vda_nlv_s2_w1_l0p495 da_nlv_s2_w1_l0p495 0 dc {vdd - 0.2} ac 1
Vsa_nlv_s2_w1_l0p495 sa_nlv_s2_w1_l0p495 0 0
Xa_nlv_s2_w1_l0p495 da_nlv_s2_w1_l0p495 g1_nlv_s2_w1_l0p495 g2_nlv_s2_w1_l0p495 sa_nlv_s2_w1_l0p495 0 n1a_nlv_s2_w1_l0p495 stack_nlv_s2_w1_l0p495
Vdb_nlv_s2_w1_l0p495 db_nlv_s2_w1_l0p495 0 dc {vdd - 0.2} ac 1
Vsb_nlv_s2_w1_l0p495 sb_nlv_s2_w1_l0p495 0 0
Xb_nlv_s2_w1_l0p495 db_nlv_s2_w1_l0p495 g1_nlv_s2_w1_l0p495 g2_nlv_s2_w1_l0p495 sb_nlv_s2_w1_l0p495 0 n1b_nlv_s2_w1_l0p495 stack_nlv_s2_w1_l0p495
Vhold_nlv_s2_w1_l0p495 hold_nlv_s2_w1_l0p495 0 dc 0 ac 1
Rhold_nlv_s2_w1_l0p495 hold_nlv_s2_w1_l0p495 n1b_nlv_s2_w1_l0p495 1e15

* stack_phv_own_w4p33_l3p025_w1p445_l1p7: 4.33 uA, s and its own well on vdd_hv, the ring on ground,
* d held 0.2 V over ground; its narrower upper stage needs the larger step step_own
Vg1_phv_own_w4p33_l3p025_w1p445_l1p7 vdd_hv g1_phv_own_w4p33_l3p025_w1p445_l1p7 {vdd_hv/2}
Vstep2_phv_own_w4p33_l3p025_w1p445_l1p7 g1_phv_own_w4p33_l3p025_w1p445_l1p7 g2_phv_own_w4p33_l3p025_w1p445_l1p7 {step_own}
Vda_phv_own_w4p33_l3p025_w1p445_l1p7 da_phv_own_w4p33_l3p025_w1p445_l1p7 0 dc 0.2 ac 1
Vsa_phv_own_w4p33_l3p025_w1p445_l1p7 vdd_hv sa_phv_own_w4p33_l3p025_w1p445_l1p7 0
Xa_phv_own_w4p33_l3p025_w1p445_l1p7 da_phv_own_w4p33_l3p025_w1p445_l1p7 g1_phv_own_w4p33_l3p025_w1p445_l1p7 g2_phv_own_w4p33_l3p025_w1p445_l1p7 sa_phv_own_w4p33_l3p025_w1p445_l1p7 vdd_hv n1a_phv_own_w4p33_l3p025_w1p445_l1p7 0 stack_phv_own_w4p33_l3p025_w1p445_l1p7
Vdb_phv_own_w4p33_l3p025_w1p445_l1p7 db_phv_own_w4p33_l3p025_w1p445_l1p7 0 dc 0.2 ac 1
Vsb_phv_own_w4p33_l3p025_w1p445_l1p7 vdd_hv sb_phv_own_w4p33_l3p025_w1p445_l1p7 0
Xb_phv_own_w4p33_l3p025_w1p445_l1p7 db_phv_own_w4p33_l3p025_w1p445_l1p7 g1_phv_own_w4p33_l3p025_w1p445_l1p7 g2_phv_own_w4p33_l3p025_w1p445_l1p7 sb_phv_own_w4p33_l3p025_w1p445_l1p7 vdd_hv n1b_phv_own_w4p33_l3p025_w1p445_l1p7 0 stack_phv_own_w4p33_l3p025_w1p445_l1p7
Vhold_phv_own_w4p33_l3p025_w1p445_l1p7 hold_phv_own_w4p33_l3p025_w1p445_l1p7 0 dc 0 ac 1
Rhold_phv_own_w4p33_l3p025_w1p445_l1p7 hold_phv_own_w4p33_l3p025_w1p445_l1p7 n1b_phv_own_w4p33_l3p025_w1p445_l1p7 1e15

.control
set num_threads=1

* Read the supplies, every stack half on
op

* Sweep each g1 down from the rail and set it where the stack draws 1 uA per um of its lower W.
* Stop the sweep 0.15 V (lv) or 0.3 V (hv) over the source, because the inner nodes of a stack
* that is off float and its operating point fails; a bias below that fails the measure.
foreach cell nlv_s2 nlv_s2_taper
  let top = mean(v(vdd))
  dc vg1_$cell $&top 0.15 -2m
  let drawn = abs(i(vda_$cell))
  meas dc g1_bias_v when drawn = 2e-6 fall = 1
  alter vg1_$cell dc = $&g1_bias_v
end
foreach cell plv_s2
  let top = mean(v(vdd))
  dc vg1_$cell $&top 0.15 -2m
  let drawn = abs(i(vda_$cell))
  meas dc g1_bias_v when drawn = 2e-6 fall = 1
  alter vg1_$cell dc = $&g1_bias_v
end
foreach cell nlv_s2_w1_l0p495
  let top = mean(v(vdd))
  dc vg1_$cell $&top 0.15 -2m
  let drawn = abs(i(vda_$cell))
  meas dc g1_bias_v when drawn = 1e-6 fall = 1
  alter vg1_$cell dc = $&g1_bias_v
end
foreach cell nhv_s3 phv_s2
  let top = mean(v(vdd_hv))
  dc vg1_$cell $&top 0.3 -2m
  let drawn = abs(i(vda_$cell))
  meas dc g1_bias_v when drawn = 1e-6 fall = 1
  alter vg1_$cell dc = $&g1_bias_v
end
foreach cell phv_own_w4p33_l3p025_w1p445_l1p7
  let top = mean(v(vdd_hv))
  dc vg1_$cell $&top 0.3 -2m
  let drawn = abs(i(vda_$cell))
  meas dc g1_bias_v when drawn = 4.33e-6 fall = 1
  alter vg1_$cell dc = $&g1_bias_v
end

* Hold each copy b's n1 at its operating voltage
op
foreach cell nlv_s2 nlv_s2_taper nhv_s3 plv_s2 phv_s2 nlv_s2_w1_l0p495 phv_own_w4p33_l3p025_w1p445_l1p7
  let held = v(n1b_$cell)
  alter vhold_$cell dc = $&held
  alter rhold_$cell = 1m
end

* Print each stack's rout and its ratio to the lower device's
ac lin 1 1 1
foreach cell nlv_s2 nlv_s2_taper nhv_s3 plv_s2 phv_s2 nlv_s2_w1_l0p495 phv_own_w4p33_l3p025_w1p445_l1p7
  let stack = 1 / abs(i(vda_$cell))
  let lower = 1 / abs(i(vsb_$cell))
  let rout_mohm = 1e-6 * real(stack)
  let ratio = real(stack / lower)
  echo "rout_mohm_stack_$cell = $&rout_mohm"
  echo "rout_ratio = $&ratio"
end
.endc

.end
