* Ideal stand-ins for the CSA, its foot part and its group part

* The ground port is vss in every stand-in, because ngspice ties a net named gnd to node 0 even as a port.

* Foot part: the periphery mirrors' outputs held at set levels, the bias nets pulled to ground
.subckt resistive_foot vss ibias ifb vbp vcp vbsf vbfb ibias_at=0.4 ifb_at=0.7
Vibias ibias vss {ibias_at}
Vifb ifb vss {ifb_at}
Rvbp vbp vss 1Meg
Rvcp vcp vss 1Meg
Rvbsf vbsf vss 1Meg
Rvbfb vbfb vss 1Meg
.ends resistive_foot

* Group part: the bias nets pulled to the rails, and 1 uA drawn from the group's supply
.subckt resistive_group vdd vss vbp vcp vbn vbsf vbfb vbls
Rdraw vdd vss 1.16Meg
Rvbp vbp vdd 1Meg
Rvcp vcp vdd 1Meg
Rvbsf vbsf vdd 1Meg
Rvbfb vbfb vdd 1Meg
Rvbn vbn vss 1Meg
Rvbls vbls vss 1Meg
.ends resistive_group

* Charge amplifier with Cf and Rf from core to in, its gain of 1e6 holding in at offset above vss
.subckt charge_amp in core vss cf=5f rf=200Meg offset=0
Vos ref vss {offset}
Eamp core vss in ref -1e6
Cf in core {cf}
Rf in core {rf}
.ends charge_amp

* Charge amplifier whose rest is held by a slow integral of the voltage across Cf
* The integral carries the leakage at DC, and its time constants (ms) leave a 150 ns window alone.
.subckt held_amp in core vss cf=5f
Eamp core vss in vss -1e6
Cf in core {cf}
Rf in core 100G
Ghold vss hold core in 2.5n
Chold hold vss 1n
Rhold hold vss 1e15
Gfeed core in hold vss 1n
.ends held_amp

* Charge amplifier discharged at a constant i0 and held at rest by a sharp diode
* The diode's Newton steps stay sound where a tanh feedback current left the operating point unsolved.
.subckt current_amp in core vss cf=5f i0=2n
Eamp core vss in vss -1e6
Cf in core {cf}
Idischarge core in {i0}
Dhold in core sharp
.model sharp d is=1e-15 n=0.01
.ends current_amp

* Output 0.35 V above core
.subckt follower core out vss
Vshift top vss 0.35
Eout out top core vss 1
.ends follower

* Output 0.35 V above core through one pole of time constant tau
.subckt pole core out vss tau=8n
Ein near vss core vss 1
Rpole near far 1000
Cpole far vss {tau / 1000}
Vshift top vss 0.35
Eout out top far vss 1
.ends pole

* Output 1 V less core, falling as core rises
.subckt inverter core out vss
Vtop top vss 1
Eout out top core vss -1
.ends inverter

* Output 0.35 V above core plus curve times the square of core's move from its slow average
* The square has no slope at rest, so the small-signal gain stays one.
.subckt curved core out vss curve=10
Rslow core slow 10Meg
Cslow slow vss 1p
Bout out vss v=v(core) - v(vss) + 0.35 + {curve} * (v(core) - v(slow)) * (v(core) - v(slow))
.ends curved

* Output 0.35 V above core, plus share of core delayed by delay through a matched ideal line
.subckt echo core out vss delay=1u share=0.5
Ein near vss core vss 1
Tline near vss far vss z0=1000 td={delay}
Rend far vss 1000
Bout out vss v=v(core) - v(vss) + 0.35 + {share} * (v(far) - v(vss))
.ends echo

* Capacitor cx from the supply to in, so a droop of the supply pulls charge out of in
.subckt supply_coupling in vdd vss cx=1f
Cx vdd in {cx}
.ends supply_coupling

* Capacitor cx to in from the supply's mirror image about vss, so a droop pushes charge into in
.subckt mirrored_coupling in vdd vss cx=1f
Emirror image vss vdd vss -1
Cx image in {cx}
.ends mirrored_coupling
