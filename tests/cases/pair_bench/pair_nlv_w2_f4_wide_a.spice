* pair_nlv_w2_f4 with device A 2 % wider than B in total width (m = 4.08 against 4)
* The asymmetry is put on m, because a 2 % wider finger carries 2.3 % more current in the
* kit's model (its threshold depends on width), which the hand figure leaves out.
.subckt pair_nlv_w2_f4 inp inn outp outn tail b
XA outp inp tail b sg13_lv_nmos w=2.000u l=1.000u ng=1 m=4.08
XB outn inn tail b sg13_lv_nmos w=2.000u l=1.000u ng=1 m=4
XD b b b b sg13_lv_nmos w=2.000u l=1.000u ng=1 m=4
.ends pair_nlv_w2_f4
