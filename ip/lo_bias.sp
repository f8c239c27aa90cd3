* LO coupling and gate bias
.subckt lo_bias LOP LON LGP LGN VBLO VSS
* 3 pF against about 0.25 pF of quad gate keeps the LO loss near 0.7 dB; bottom plate (second pin) on the LO pin
xcp LGP LOP cap_cmim w=45u l=45u
xcn LGN LON cap_cmim w=45u l=45u

* 2 kohm with 3 pF is a 6 ns bias time constant, inside the wake-up budget
xrp VBLO LGP VSS rppd w=1u l=7.5u
xrn VBLO LGN VSS rppd w=1u l=7.5u
.ends
