Current mirror ratio error

* Supplies
Vdd vdd 0 {vdd}
Vdd_hv vdd_hv 0 {vdd_hv}

* n mirrors, 1 uA per reference finger into in
* Hold each out at its in through an ammeter
Iref_nlv_r1_f2 vdd sense_nlv_r1_f2 2u
Vin_nlv_r1_f2 sense_nlv_r1_f2 in_nlv_r1_f2 0
Xnlv_r1_f2 in_nlv_r1_f2 out_nlv_r1_f2 0 0 mirror_nlv_r1_f2
Ehold_nlv_r1_f2 hold_nlv_r1_f2 0 in_nlv_r1_f2 0 1
Vout_nlv_r1_f2 hold_nlv_r1_f2 out_nlv_r1_f2 0

Iref_nlv_r3_f2 vdd sense_nlv_r3_f2 2u
Vin_nlv_r3_f2 sense_nlv_r3_f2 in_nlv_r3_f2 0
Xnlv_r3_f2 in_nlv_r3_f2 out_nlv_r3_f2 0 0 mirror_nlv_r3_f2
Ehold_nlv_r3_f2 hold_nlv_r3_f2 0 in_nlv_r3_f2 0 1
Vout_nlv_r3_f2 hold_nlv_r3_f2 out_nlv_r3_f2 0

Iref_nlv_r4_f1 vdd sense_nlv_r4_f1 1u
Vin_nlv_r4_f1 sense_nlv_r4_f1 in_nlv_r4_f1 0
Xnlv_r4_f1 in_nlv_r4_f1 out_nlv_r4_f1 0 0 mirror_nlv_r4_f1
Ehold_nlv_r4_f1 hold_nlv_r4_f1 0 in_nlv_r4_f1 0 1
Vout_nlv_r4_f1 hold_nlv_r4_f1 out_nlv_r4_f1 0

Iref_nlv_r8_f1 vdd sense_nlv_r8_f1 1u
Vin_nlv_r8_f1 sense_nlv_r8_f1 in_nlv_r8_f1 0
Xnlv_r8_f1 in_nlv_r8_f1 out_nlv_r8_f1 0 0 mirror_nlv_r8_f1
Ehold_nlv_r8_f1 hold_nlv_r8_f1 0 in_nlv_r8_f1 0 1
Vout_nlv_r8_f1 hold_nlv_r8_f1 out_nlv_r8_f1 0

Iref_nhv_r3_f2 vdd_hv sense_nhv_r3_f2 2u
Vin_nhv_r3_f2 sense_nhv_r3_f2 in_nhv_r3_f2 0
Xnhv_r3_f2 in_nhv_r3_f2 out_nhv_r3_f2 0 0 mirror_nhv_r3_f2
Ehold_nhv_r3_f2 hold_nhv_r3_f2 0 in_nhv_r3_f2 0 1
Vout_nhv_r3_f2 hold_nhv_r3_f2 out_nhv_r3_f2 0

Iref_nhv_r8_f1 vdd_hv sense_nhv_r8_f1 1u
Vin_nhv_r8_f1 sense_nhv_r8_f1 in_nhv_r8_f1 0
Xnhv_r8_f1 in_nhv_r8_f1 out_nhv_r8_f1 0 0 mirror_nhv_r8_f1
Ehold_nhv_r8_f1 hold_nhv_r8_f1 0 in_nhv_r8_f1 0 1
Vout_nhv_r8_f1 hold_nhv_r8_f1 out_nhv_r8_f1 0

* p mirrors, 1 uA per reference finger out of in
Iref_plv_r1_f2 sense_plv_r1_f2 0 2u
Vin_plv_r1_f2 in_plv_r1_f2 sense_plv_r1_f2 0
Xplv_r1_f2 in_plv_r1_f2 out_plv_r1_f2 vdd vdd mirror_plv_r1_f2
Ehold_plv_r1_f2 hold_plv_r1_f2 0 in_plv_r1_f2 0 1
Vout_plv_r1_f2 out_plv_r1_f2 hold_plv_r1_f2 0

Iref_plv_r4_f1 sense_plv_r4_f1 0 1u
Vin_plv_r4_f1 in_plv_r4_f1 sense_plv_r4_f1 0
Xplv_r4_f1 in_plv_r4_f1 out_plv_r4_f1 vdd vdd mirror_plv_r4_f1
Ehold_plv_r4_f1 hold_plv_r4_f1 0 in_plv_r4_f1 0 1
Vout_plv_r4_f1 out_plv_r4_f1 hold_plv_r4_f1 0

Iref_phv_r1_f2 sense_phv_r1_f2 0 2u
Vin_phv_r1_f2 in_phv_r1_f2 sense_phv_r1_f2 0
Xphv_r1_f2 in_phv_r1_f2 out_phv_r1_f2 vdd_hv vdd_hv mirror_phv_r1_f2
Ehold_phv_r1_f2 hold_phv_r1_f2 0 in_phv_r1_f2 0 1
Vout_phv_r1_f2 out_phv_r1_f2 hold_phv_r1_f2 0

Iref_phv_r4_f1 sense_phv_r4_f1 0 1u
Vin_phv_r4_f1 in_phv_r4_f1 sense_phv_r4_f1 0
Xphv_r4_f1 in_phv_r4_f1 out_phv_r4_f1 vdd_hv vdd_hv mirror_phv_r4_f1
Ehold_phv_r4_f1 hold_phv_r4_f1 0 in_phv_r4_f1 0 1
Vout_phv_r4_f1 out_phv_r4_f1 hold_phv_r4_f1 0

Iref_plv_w0p15_l0p13_r6_f5 sense_plv_w0p15_l0p13_r6_f5 0 5u
Vin_plv_w0p15_l0p13_r6_f5 in_plv_w0p15_l0p13_r6_f5 sense_plv_w0p15_l0p13_r6_f5 0
Xplv_w0p15_l0p13_r6_f5 in_plv_w0p15_l0p13_r6_f5 out_plv_w0p15_l0p13_r6_f5 vdd vdd mirror_plv_w0p15_l0p13_r6_f5
Ehold_plv_w0p15_l0p13_r6_f5 hold_plv_w0p15_l0p13_r6_f5 0 in_plv_w0p15_l0p13_r6_f5 0 1
Vout_plv_w0p15_l0p13_r6_f5 out_plv_w0p15_l0p13_r6_f5 hold_plv_w0p15_l0p13_r6_f5 0

* A block's n mirror 1:2, its output held at its input by the gate of the block's p stack, and
* the stack's current read at the block's vdd
Iref_block vdd sense_block 2u
Vin_block sense_block in_block 0
Vout_block vdd supply_block 0
Vcascode_block g2_block 0 {vdd - 0.9}
* Keep the gate between the rails, where the stack's devices stay models of real gates
Bgate_block g1_block 0 V = max(0, min({vdd}, {vdd} / 2 + 1000 * (v(out_block) - v(in_block))))
Xblock in_block out_block g1_block g2_block supply_block 0 block_mirror_nlv_r2_stack_plv_s2

.control
set num_threads=1
op

* Print each output current and ratio error
* Print the error's magnitude, because a signed -5 % would meet a lone max of 1 %.
* Keep the ratios in the order of the cells they belong to.
set ratios = ( 1 3 4 8 3 8 1 4 1 4 6 )
let k = 0
foreach cell nlv_r1_f2 nlv_r3_f2 nlv_r4_f1 nlv_r8_f1 nhv_r3_f2 nhv_r8_f1 plv_r1_f2 plv_r4_f1 phv_r1_f2 phv_r4_f1 plv_w0p15_l0p13_r6_f5
  let k = k + 1
  let iout = i(vout_$cell)
  let error = 100 * abs(iout / ($ratios[$&k] * i(vin_$cell)) - 1)
  let iout_ua = 1e6 * iout
  echo "iout_ua_mirror_$cell = $&iout_ua"
  echo "ratio_error_pct = $&error"
end
let iout = i(vout_block)
let error = 100 * abs(iout / (2 * i(vin_block)) - 1)
let iout_ua = 1e6 * iout
echo "iout_ua_block_mirror_nlv_r2_stack_plv_s2 = $&iout_ua"
echo "ratio_error_pct = $&error"
.endc

.end
