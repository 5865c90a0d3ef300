# The CSA's corners and rows with the supply current limit cut to 1 uA, so every corner misses it
# Pixel charge-sensitive amplifier: specification

kind = "analog"
kit = "ihp-sg13g2"

# Corners
# Each row is also simulated at -40, 27 and 85 C (the "at" key below).
# The CSA supply comes from the column regulator, which holds 1.2 V within 5 %.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_low"
process = "ss"
vdd = 1.14
temp = 27
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_high"
process = "ff"
vdd = 1.26
temp = 27
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf_low"
process = "sf"
vdd = 1.14
temp = 27
cap = "wcs"

[[corner]]
name = "fs_high"
process = "fs"
vdd = 1.26
temp = 27
cap = "bcs"

# Binding rows, detector capacitance 100 fF, feedback capacitor 5 fF, feedback current 1 nA

[[spec]]
name = "charge_gain"
figure = "inject.gain_uv_per_e"
min = 20
unit = "uV/e"
about = "peak output step per injected electron, at every injected charge"
cell = "csa"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 120
unit = "e rms"
about = "integrated output noise divided by the small-signal charge gain"
cell = "csa"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "rise_time"
figure = "inject.rise_ns"
max = 25
unit = "ns"
about = "10-90 % rise of the output step, at every injected charge"
cell = "csa"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "supply_current"
figure = "noise.idd_ua"
max = 1
unit = "uA"
about = "current into the CSA supply pin at rest"
cell = "csa"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "baseline_shift"
figure = "leak.shift_mv"
max = 20
unit = "mV"
about = "output baseline moved by detector leakage from 0 to 1 nA"
cell = "csa"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "return_to_baseline"
figure = "recover.return_us"
max = 2.5
unit = "us"
about = "from a 10 ke injection until the output is back within 1 % of the step of its baseline"
cell = "csa"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "baseline_shift_mismatch"
figure = "leak.shift_mv"
max = 20
unit = "mV"
about = "baseline shift from 0 to 1 nA leakage in every mismatch sample"
cell = "csa"
samples = 40
at = {temp = [-40, 27, 85]}

[[spec]]
name = "return_mismatch"
figure = "recover.return_us"
max = 2.5
unit = "us"
about = "return to baseline after 10 ke in every mismatch sample"
cell = "csa"
samples = 40
at = {temp = [-40, 27, 85]}

# Stretch rows

[[spec]]
name = "baseline_sigma"
figure = "leak.baseline_mv"
max = 5
unit = "mV"
about = "output baseline spread over mismatch samples without leakage"
cell = "csa"
samples = 40
statistic = "sigma"
stretch = true
at = {temp = [-40, 27, 85]}

[[spec]]
name = "cell_width"
figure = "csa.width_um"
max = 20
unit = "um"
stretch = true

[[spec]]
name = "cell_height"
figure = "csa.height_um"
max = 25
unit = "um"
stretch = true
