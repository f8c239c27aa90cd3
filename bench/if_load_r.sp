if_load resistance from IFP to VDD with the quad's current in both loads, header on

* SUPPLY, HEADER ON
vdd VDD 0 {vdd}
vpd PD 0 0

* QUAD CURRENT
* 1.2 mA a side, the typical quad current, so the header carries both loads' share
iifp IFP 0 1.2m
iifn IFN 0 1.2m

xdut IFP IFN PD VDD 0 if_load

.control
op
let supply = v(VDD)
let load_ohm = (supply - v(IFP)) / 1.2m
let load_n_ohm = (supply - v(IFN)) / 1.2m
let header_mv = 1000 * (supply - v(xdut.vl))
echo "load_ohm = $&load_ohm"
echo "load_n_ohm = $&load_n_ohm"
echo "header_mv = $&header_mv"
.endc
.end
