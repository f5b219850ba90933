* ------------------------------------------------------------------------
* coil.spice  lumped inductor with Q of 10 at 2.44 GHz
* ------------------------------------------------------------------------
* The series resistance is held at DC too, so a coil in the bias path
* drops l * 1.53e9 ohm/H times its current.

.subckt coil a b l=1n
l1 a mid {l}                              $ inductance
r1 mid b {2*3.14159265*2.44e9*l/10}       $ Q = 10 at 2.44 GHz
.ends coil
