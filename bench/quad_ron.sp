quad on-resistance of switch 1 near the LO peak

* LO AT ITS PEAK
vlgp LGP 0 1.40
vlgn LGN 0 0.68

* SWITCH 1 WITH 10 MV ACROSS IT
* DN and IFN sit at the IFP voltage, so switches 3 and 4 carry no current and vifp sees switch 1 alone
vdp DP 0 0.46
vifp IFP 0 0.47
vdn DN 0 0.47
vifn IFN 0 0.47

xdut DP DN LGP LGN IFP IFN 0 quad

.control
op
let ion = -i(vifp)
if ion > 1e-6
  let ron = 0.01 / ion
  echo "ron_ohm = $&ron"
else
  echo "switch 1 carries no current: $&ion A"
end
.endc
.end
