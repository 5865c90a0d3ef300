* Ideal current mirror
.subckt ideal_mirror in out s b params: gain=1
* Sense the reference through a 1 kohm diode stand-in
Vsense in diode 0
Rdiode diode s 1k
* Copy the reference times gain into out
Fcopy out s Vsense {gain}
.ends ideal_mirror
