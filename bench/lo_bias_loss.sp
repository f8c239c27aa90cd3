lo_bias loss from the LO pins to the quad's gates at 2.41 GHz
* The quad's schematic is the load. Its DP, DN and IF nets and VBLO are held at their typical operating levels at
* every corner, so the gate capacitance moves with the corner only through the devices.
.include ip/quad.sp

* BIAS AT THE TYPICAL OPERATING POINT
vvblo VBLO 0 1.03
vdp DP 0 0.43
vdn DN 0 0.43
vifp IFP 0 0.74
vifn IFN 0 0.74

* LO FROM 50 OHM A SIDE
vlop losp 0 dc 0 ac 0.5
vlon losn 0 dc 0 ac 0.5 180
rlop losp LOP 50
rlon losn LON 50

xdut LOP LON LGP LGN VBLO 0 lo_bias
xquad DP DN LGP LGN IFP IFN 0 quad

.save v(LOP) v(LON) v(LGP) v(LGN)
.control
ac lin 1 2.41g 2.41g
let pins = abs(v(LOP) - v(LON))
let gates = abs(v(LGP) - v(LGN))
let loss_db = -20 * log10(gates / pins)
let gate_mv = 1000 * gates
echo "lo_loss_db = $&loss_db"
echo "gate_diff_mv = $&gate_mv"
.endc
.end
