* Ideal stand-ins for the CSA, its foot part and its group part

* The ground port is vss in every stand-in, because ngspice ties a net named gnd to node 0 even as a port.

* Foot part: the periphery mirrors' outputs held at set levels, each line sunk to ground through its own
* resistor, and the start-up path drawing 10 nA from the foot's supply
* Each hold puts a capacitor on its line inside the foot, so a large one keeps that line's current off its rest.
.subckt resistive_foot vdd vss ibias ifb lbp vcp lbsf lbfb ibias_at=0.4 ifb_at=0.7
+ sink_bp=1Meg sink_cp=1Meg sink_bsf=1Meg sink_bfb=1Meg hold_bp=1f hold_cp=1f hold_bsf=1f hold_bfb=1f
Vibias ibias vss {ibias_at}
Vifb ifb vss {ifb_at}
Rstart vdd vss 120Meg
Rlbp lbp vss {sink_bp}
Rvcp vcp vss {sink_cp}
Rlbsf lbsf vss {sink_bsf}
Rlbfb lbfb vss {sink_bfb}
Chbp lbp vss {hold_bp}
Chcp vcp vss {hold_cp}
Chbsf lbsf vss {hold_bsf}
Chbfb lbfb vss {hold_bfb}
.ends resistive_foot

* Group part: each line's diode pulled to the supply over a resistive cascode to its wire, the other bias nets
* pulled to the rails, and 1 uA drawn from the group's supply
* The cascodes' gate line vbc draws nothing, as a gate would, so it has no element here.
.subckt resistive_group vdd vss vbp vcp vbn vbsf vbfb vbls lbp lbsf lbfb vbc
+ cascode_bp=1Meg cascode_bsf=1Meg cascode_bfb=1Meg
Rdraw vdd vss 1.16Meg
Rvbp vbp vdd 1Meg
Rvcp vcp vdd 1Meg
Rvbsf vbsf vdd 1Meg
Rvbfb vbfb vdd 1Meg
Rcbp vbp lbp {cascode_bp}
Rcbsf vbsf lbsf {cascode_bsf}
Rcbfb vbfb lbfb {cascode_bfb}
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

* Output 0.35 V above core, less share of how far a one-pole copy of the supply (time constant tau) trails it
* At rest the copy has caught up, so the output's rest is the follower's.
.subckt lagging core out vss vdd tau=20u share=1
Ein near vss vdd vss 1
Rpole near far 1000
Cpole far vss {tau / 1000}
Bout out vss v=v(core) - v(vss) + 0.35 + {share} * (v(far) - v(vdd))
.ends lagging

* Output 0.35 V above core, less share of how far a one-pole copy of the pixel's ground (time constant tau) trails it
* Node 0 inside the cell is the deck's ground, so the copy follows the ground's own ramp from zero.
.subckt ground_lagging core out vss tau=100u share=5
Ein near 0 vss 0 1
Rpole near far 1000
Cpole far 0 {tau / 1000}
Bout out vss v=v(core) - v(vss) + 0.35 + {share} * (v(far) - v(vss))
.ends ground_lagging

* Capacitor cx from the supply to in, so a droop of the supply pulls charge out of in
.subckt supply_coupling in vdd vss cx=1f
Cx vdd in {cx}
.ends supply_coupling

* Capacitor cx to in from the supply's mirror image about vss, so a droop pushes charge into in
.subckt mirrored_coupling in vdd vss cx=1f
Emirror image vss vdd vss -1
Cx image in {cx}
.ends mirrored_coupling
