bias supply current after a 10 us supply ramp with EN high, every node from zero
* The bias drives only gates and the LO bias resistors, so its own supply current is the sum of its branches
* and follows the constant-gm core.

* SUPPLY RAMP, EN TIED TO IT
vdd VDD 0 pwl(0 0 10u {vdd})
ren VDD EN 50

* GATE LOADS OF THE MIXER
cvg VG 0 0.2p
cvbn VBN 0 0.3p
cvba VBA 0 0.1p
cvbb VBB 0 0.1p
cvbp VBP 0 0.2p
cvblo VBLO 0 0.2p
cpd PD 0 0.6p

xdut EN PD VG VBN VBA VBB VBP VBLO VDD 0 bias

.save i(vdd) v(VG) v(VBN)
.control
tran 10n 20u 0 20n uic
meas tran idd avg i(vdd) from=19u to=20u
meas tran vg avg v(VG) from=19u to=20u
meas tran vbn avg v(VBN) from=19u to=20u
let idd_ma = -1000 * idd
print idd_ma vg vbn
.endc
.end
