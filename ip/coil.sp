* tank coil model
.subckt coil outp outn ct vdd vss

* winding halves
* The kit has no inductor, so this model uses ideal elements. Two halves of 0.38 nH
* and 1.391 ohm give Q = 11 at 6.4 GHz and 27 C. The series resistance carries
* aluminium's temperature coefficient, so Q is about 8 at 125 C and 15 at -40 C.
lhalfp outp np 0.38n
rhalfp np ct 1.391 tc1=3.8e-3
lhalfn ct nn 0.38n
rhalfn nn outn 1.391 tc1=3.8e-3

* shunt capacitance to substrate
cshuntp outp vss 20f
cshuntn outn vss 20f
cshuntct ct vss 10f

.ends coil
