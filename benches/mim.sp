MIM unit array capacitance error

* Each array: top driven from the supply level, bot at AC ground through an ammeter, b grounded
* Each lone kit unit of the array's size: the same drive and ammeter
Vtop_w2_r2c2_d top_w2_r2c2_d 0 dc {vdd} ac 1
Vbot_w2_r2c2_d bot_w2_r2c2_d 0 0
Xw2_r2c2_d top_w2_r2c2_d bot_w2_r2c2_d 0 mim_w2_r2c2_d
Vtopu_w2_r2c2_d topu_w2_r2c2_d 0 dc {vdd} ac 1
Vbotu_w2_r2c2_d botu_w2_r2c2_d 0 0
XCu_w2_r2c2_d topu_w2_r2c2_d botu_w2_r2c2_d cap_cmim w=2u l=2u

Vtop_w3_r3c3_d top_w3_r3c3_d 0 dc {vdd} ac 1
Vbot_w3_r3c3_d bot_w3_r3c3_d 0 0
Xw3_r3c3_d top_w3_r3c3_d bot_w3_r3c3_d 0 mim_w3_r3c3_d
Vtopu_w3_r3c3_d topu_w3_r3c3_d 0 dc {vdd} ac 1
Vbotu_w3_r3c3_d botu_w3_r3c3_d 0 0
XCu_w3_r3c3_d topu_w3_r3c3_d botu_w3_r3c3_d cap_cmim w=3u l=3u

Vtop_w5_r1c4_d top_w5_r1c4_d 0 dc {vdd} ac 1
Vbot_w5_r1c4_d bot_w5_r1c4_d 0 0
Xw5_r1c4_d top_w5_r1c4_d bot_w5_r1c4_d 0 mim_w5_r1c4_d
Vtopu_w5_r1c4_d topu_w5_r1c4_d 0 dc {vdd} ac 1
Vbotu_w5_r1c4_d botu_w5_r1c4_d 0 0
XCu_w5_r1c4_d topu_w5_r1c4_d botu_w5_r1c4_d cap_cmim w=5u l=5u

Vtop_w1p8_r1c1 top_w1p8_r1c1 0 dc {vdd} ac 1
Vbot_w1p8_r1c1 bot_w1p8_r1c1 0 0
Xw1p8_r1c1 top_w1p8_r1c1 bot_w1p8_r1c1 0 mim_w1p8_r1c1
Vtopu_w1p8_r1c1 topu_w1p8_r1c1 0 dc {vdd} ac 1
Vbotu_w1p8_r1c1 botu_w1p8_r1c1 0 0
XCu_w1p8_r1c1 topu_w1p8_r1c1 botu_w1p8_r1c1 cap_cmim w=1.8u l=1.8u

Vtop_w1p8_r1c2 top_w1p8_r1c2 0 dc {vdd} ac 1
Vbot_w1p8_r1c2 bot_w1p8_r1c2 0 0
Xw1p8_r1c2 top_w1p8_r1c2 bot_w1p8_r1c2 0 mim_w1p8_r1c2
Vtopu_w1p8_r1c2 topu_w1p8_r1c2 0 dc {vdd} ac 1
Vbotu_w1p8_r1c2 botu_w1p8_r1c2 0 0
XCu_w1p8_r1c2 topu_w1p8_r1c2 botu_w1p8_r1c2 cap_cmim w=1.8u l=1.8u

Vtop_w1p14_l4p965_r1c1_d top_w1p14_l4p965_r1c1_d 0 dc {vdd} ac 1
Vbot_w1p14_l4p965_r1c1_d bot_w1p14_l4p965_r1c1_d 0 0
Xw1p14_l4p965_r1c1_d top_w1p14_l4p965_r1c1_d bot_w1p14_l4p965_r1c1_d 0 mim_w1p14_l4p965_r1c1_d
Vtopu_w1p14_l4p965_r1c1_d topu_w1p14_l4p965_r1c1_d 0 dc {vdd} ac 1
Vbotu_w1p14_l4p965_r1c1_d botu_w1p14_l4p965_r1c1_d 0 0
XCu_w1p14_l4p965_r1c1_d topu_w1p14_l4p965_r1c1_d botu_w1p14_l4p965_r1c1_d cap_cmim w=1.14u l=4.965u

Vtop_w1p775_r2c2_d top_w1p775_r2c2_d 0 dc {vdd} ac 1
Vbot_w1p775_r2c2_d bot_w1p775_r2c2_d 0 0
Xw1p775_r2c2_d top_w1p775_r2c2_d bot_w1p775_r2c2_d 0 mim_w1p775_r2c2_d
Vtopu_w1p775_r2c2_d topu_w1p775_r2c2_d 0 dc {vdd} ac 1
Vbotu_w1p775_r2c2_d botu_w1p775_r2c2_d 0 0
XCu_w1p775_r2c2_d topu_w1p775_r2c2_d botu_w1p775_r2c2_d cap_cmim w=1.775u l=1.775u

.control
set num_threads=1

* Take capacitance at 1 MHz, where the model's 55 mohm in series moves it by under 1e-12
ac lin 1 1meg 1meg
let hz = real(frequency)

* Print each array's and lone unit's capacitance and the error against units times the lone one
* Print the error's magnitude, because a signed -6 % would meet a lone max of 5 %.
* Keep the unit counts in the order of the cells they belong to.
set units = ( 4 9 4 1 2 1 4 )
let k = 0
foreach cell w2_r2c2_d w3_r3c3_d w5_r1c4_d w1p8_r1c1 w1p8_r1c2 w1p14_l4p965_r1c1_d w1p775_r2c2_d
  let k = k + 1
  let array_ff = 1e15 * imag(i(vbot_$cell)) / (2 * pi * hz)
  let unit_ff = 1e15 * imag(i(vbotu_$cell)) / (2 * pi * hz)
  let error = 100 * abs(array_ff / ($units[$&k] * unit_ff) - 1)
  echo "cap_ff_mim_$cell = $&array_ff"
  echo "unit_ff_mim_$cell = $&unit_ff"
  echo "cap_error_pct = $&error"
end
.endc

.end
