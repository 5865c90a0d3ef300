Pair nlv_w2_f4 alone at the bench's bias
.lib cornerMOSlv.lib mos_tt
.include pair_nlv_w2_f4.spice
.temp 27
.param vdd=1.2

* Bias, copied from the pair bench
Vdd vdd 0 {vdd}
Vid vid 0 0
Itail_nlv_w2_f4 tail_nlv_w2_f4 0 20u
Rp_nlv_w2_f4 vdd outp_nlv_w2_f4 20k
Rn_nlv_w2_f4 vdd outn_nlv_w2_f4 20k
Vcm_nlv_w2_f4 cm_nlv_w2_f4 0 0.75
Ep_nlv_w2_f4 inp_nlv_w2_f4 cm_nlv_w2_f4 vid 0 0.5
En_nlv_w2_f4 inn_nlv_w2_f4 cm_nlv_w2_f4 vid 0 -0.5
Xnlv_w2_f4 inp_nlv_w2_f4 inn_nlv_w2_f4 outp_nlv_w2_f4 outn_nlv_w2_f4 tail_nlv_w2_f4 0 pair_nlv_w2_f4

.control
set num_threads=1
set numdgt=10

* Read drain current and transconductance of device A at zero input
op
let lone_id = @n.xnlv_w2_f4.xa.nsg13_lv_nmos[ids]
let lone_gm = @n.xnlv_w2_f4.xa.nsg13_lv_nmos[gm]
print lone_id lone_gm
.endc

.end
