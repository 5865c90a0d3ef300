* Ideal stand-ins for the CSA and its bias cell

* Bias cell of resistors, one on every port, and 1 uA drawn from the pixel rails
.subckt resistive_bias vdd gnd vddf gndf ibias ifb vbp vcp vbn vfb vbsf
Rdraw vdd gnd 1.2Meg
Ribias ibias gndf 1Meg
Rifb ifb gndf 1Meg
Rvbp vbp vdd 1Meg
Rvcp vcp vdd 1Meg
Rvbsf vbsf vdd 1Meg
Rvbn vbn gnd 1Meg
Rvfb vfb gnd 1Meg
.ends resistive_bias

* Charge amplifier with Cf and Rf from core to in, its gain of 1e6 holding in at 0 V
.subckt charge_amp in core gnd cf=5f rf=200Meg
Eamp core gnd in gnd -1e6
Cf in core {cf}
Rf in core {rf}
.ends charge_amp

* Charge amplifier whose rest is held by a slow integral of the voltage across Cf
* The integral carries the leakage at DC, and its time constants (ms) leave a 1.2 us pulse alone.
.subckt held_amp in core gnd cf=5f
Eamp core gnd in gnd -1e6
Cf in core {cf}
Rf in core 100G
Ghold gnd hold core in 2.5n
Chold hold gnd 1n
Rhold hold gnd 1e15
Gfeed core in hold gnd 1n
.ends held_amp

* Charge amplifier discharged at a constant i0 and held at rest by a sharp diode
* The diode's Newton steps stay sound where a tanh feedback current left the operating point unsolved.
.subckt current_amp in core gnd cf=5f i0=2n
Eamp core gnd in gnd -1e6
Cf in core {cf}
Idischarge core in {i0}
Dhold in core sharp
.model sharp d is=1e-15 n=0.01
.ends current_amp

* Output 0.35 V above core
.subckt follower core out gnd
Vshift top gnd 0.35
Eout out top core gnd 1
.ends follower

* Output 0.35 V above core through one pole of time constant tau
.subckt pole core out gnd tau=8n
Ein near gnd core gnd 1
Rpole near far 1000
Cpole far gnd {tau / 1000}
Vshift top gnd 0.35
Eout out top far gnd 1
.ends pole

* Output 1 V less core, falling as core rises
.subckt inverter core out gnd
Vtop top gnd 1
Eout out top core gnd -1
.ends inverter

* Output 0.35 V above core plus curve times the square of core's move from its slow average
* The square has no slope at rest, so the small-signal gain stays one.
.subckt curved core out gnd curve=10
Rslow core slow 10Meg
Cslow slow gnd 1p
Bout out gnd v=v(core) + 0.35 + {curve} * (v(core) - v(slow)) * (v(core) - v(slow))
.ends curved

* Output 0.35 V above core, plus half of core delayed by delay through a matched ideal line
.subckt echo core out gnd delay=1u
Ein near gnd core gnd 1
Tline near gnd far gnd z0=1000 td={delay}
Rend far gnd 1000
Bout out gnd v=v(core) + 0.35 + 0.5 * v(far)
.ends echo
