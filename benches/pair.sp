Common-centroid pair offset

* Supplies and the differential input, swept by the analysis
Vdd vdd 0 {vdd}
Vdd_hv vdd_hv 0 {vdd_hv}
Vid vid 0 0

* Each pair: 20 uA ideal tail, 20 kohm loads, inputs at vcm +- vid/2
* n pairs sink the tail to ground and pull the loads from the supply, common mode fixed
* p pairs feed the tail from the supply and return the loads to ground, common mode below the supply
* These keep the tail at least 0.2 V from its rail and every device saturated at every corner

Itail_nlv_w1_f2 tail_nlv_w1_f2 0 20u
Rp_nlv_w1_f2 vdd outp_nlv_w1_f2 20k
Rn_nlv_w1_f2 vdd outn_nlv_w1_f2 20k
Vcm_nlv_w1_f2 cm_nlv_w1_f2 0 0.75
Ep_nlv_w1_f2 inp_nlv_w1_f2 cm_nlv_w1_f2 vid 0 0.5
En_nlv_w1_f2 inn_nlv_w1_f2 cm_nlv_w1_f2 vid 0 -0.5
Xnlv_w1_f2 inp_nlv_w1_f2 inn_nlv_w1_f2 outp_nlv_w1_f2 outn_nlv_w1_f2 tail_nlv_w1_f2 0 pair_nlv_w1_f2

Itail_nlv_w2_f4 tail_nlv_w2_f4 0 20u
Rp_nlv_w2_f4 vdd outp_nlv_w2_f4 20k
Rn_nlv_w2_f4 vdd outn_nlv_w2_f4 20k
Vcm_nlv_w2_f4 cm_nlv_w2_f4 0 0.75
Ep_nlv_w2_f4 inp_nlv_w2_f4 cm_nlv_w2_f4 vid 0 0.5
En_nlv_w2_f4 inn_nlv_w2_f4 cm_nlv_w2_f4 vid 0 -0.5
Xnlv_w2_f4 inp_nlv_w2_f4 inn_nlv_w2_f4 outp_nlv_w2_f4 outn_nlv_w2_f4 tail_nlv_w2_f4 0 pair_nlv_w2_f4

Itail_plv_w1_f4 vdd tail_plv_w1_f4 20u
Rp_plv_w1_f4 outp_plv_w1_f4 0 20k
Rn_plv_w1_f4 outn_plv_w1_f4 0 20k
Vcm_plv_w1_f4 cm_plv_w1_f4 0 {vdd - 0.8}
Ep_plv_w1_f4 inp_plv_w1_f4 cm_plv_w1_f4 vid 0 0.5
En_plv_w1_f4 inn_plv_w1_f4 cm_plv_w1_f4 vid 0 -0.5
Xplv_w1_f4 inp_plv_w1_f4 inn_plv_w1_f4 outp_plv_w1_f4 outn_plv_w1_f4 tail_plv_w1_f4 vdd pair_plv_w1_f4

Itail_nhv_w1_f2 tail_nhv_w1_f2 0 20u
Rp_nhv_w1_f2 vdd_hv outp_nhv_w1_f2 20k
Rn_nhv_w1_f2 vdd_hv outn_nhv_w1_f2 20k
Vcm_nhv_w1_f2 cm_nhv_w1_f2 0 1.5
Ep_nhv_w1_f2 inp_nhv_w1_f2 cm_nhv_w1_f2 vid 0 0.5
En_nhv_w1_f2 inn_nhv_w1_f2 cm_nhv_w1_f2 vid 0 -0.5
Xnhv_w1_f2 inp_nhv_w1_f2 inn_nhv_w1_f2 outp_nhv_w1_f2 outn_nhv_w1_f2 tail_nhv_w1_f2 0 pair_nhv_w1_f2

Itail_phv_w2_f4 vdd_hv tail_phv_w2_f4 20u
Rp_phv_w2_f4 outp_phv_w2_f4 0 20k
Rn_phv_w2_f4 outn_phv_w2_f4 0 20k
Vcm_phv_w2_f4 cm_phv_w2_f4 0 {vdd_hv - 1.6}
Ep_phv_w2_f4 inp_phv_w2_f4 cm_phv_w2_f4 vid 0 0.5
En_phv_w2_f4 inn_phv_w2_f4 cm_phv_w2_f4 vid 0 -0.5
Xphv_w2_f4 inp_phv_w2_f4 inn_phv_w2_f4 outp_phv_w2_f4 outn_phv_w2_f4 tail_phv_w2_f4 vdd_hv pair_phv_w2_f4

* The long p pair's gates sit 0.2 V lower, since its source-gate voltage is larger at 10 uA a side
Itail_plv_w2p885_l2p475_f2 vdd tail_plv_w2p885_l2p475_f2 20u
Rp_plv_w2p885_l2p475_f2 outp_plv_w2p885_l2p475_f2 0 20k
Rn_plv_w2p885_l2p475_f2 outn_plv_w2p885_l2p475_f2 0 20k
Vcm_plv_w2p885_l2p475_f2 cm_plv_w2p885_l2p475_f2 0 {vdd - 1.0}
Ep_plv_w2p885_l2p475_f2 inp_plv_w2p885_l2p475_f2 cm_plv_w2p885_l2p475_f2 vid 0 0.5
En_plv_w2p885_l2p475_f2 inn_plv_w2p885_l2p475_f2 cm_plv_w2p885_l2p475_f2 vid 0 -0.5
Xplv_w2p885_l2p475_f2 inp_plv_w2p885_l2p475_f2 inn_plv_w2p885_l2p475_f2 outp_plv_w2p885_l2p475_f2 outn_plv_w2p885_l2p475_f2 tail_plv_w2p885_l2p475_f2 vdd pair_plv_w2p885_l2p475_f2

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1

* Sweep vid over +-5 mV in 5 uV steps and find where the two load voltages cross.
* The loads are equal, so that is where the drain currents are equal; the input there is the offset.
* An offset beyond the sweep leaves the measure without a value, which voids the run.
dc Vid -5m 5m 5u

* Print the tail voltage at zero input, then the offset's magnitude in mV
foreach cell nlv_w1_f2 nlv_w2_f4 plv_w1_f4 nhv_w1_f2 phv_w2_f4 plv_w2p885_l2p475_f2
  meas dc crossing_$cell when v(outp_$cell)=v(outn_$cell)
  meas dc rest_$cell find v(tail_$cell) at=0
  let offset = 1000 * abs(crossing_$cell)
  let tail = rest_$cell
  echo "vtail_pair_$cell = $&tail"
  echo "offset_mv = $&offset"
end
.endc

.end
