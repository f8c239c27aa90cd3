if_trim step: conductance that each bank adds to its IF node, header on

* SUPPLY, HEADER ON
vdd VDD 0 {vdd}
vpd PD 0 0

* IF NODES
* held at the typical IF common mode, so each bank sees its operating voltage
vifp IFP 0 0.74
vifn IFN 0 0.74

* CODE PINS, all low (code 0) until the control block sets them
vt0 TRIM0 0 0
vt1 TRIM1 0 0
vt2 TRIM2 0 0
vt3 TRIM3 0 0
vt4 TRIM4 0 0
vt5 TRIM5 0 0
vts TRIMS 0 0

xdut IFP IFN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS VDD 0 if_trim

.control
* steps in ppm of the 274 ohm load's conductance; each op makes a new plot, so the supply is kept as a variable
op
let drive = v(VDD) - 0.74
let code0_ppm = 274e6 * (i(vifp) - i(vifn)) / drive
set supply = "$&v(VDD)"
set code0 = "$&code0_ppm"

alter vt0 dc = $supply
op
let drive = v(VDD) - 0.74
let lsb_ppm = 274e6 * i(vifp) / drive
set lsb = "$&lsb_ppm"

alter vt1 dc = $supply
alter vt2 dc = $supply
alter vt3 dc = $supply
alter vt4 dc = $supply
alter vt5 dc = $supply
op
let drive = v(VDD) - 0.74
let step_ppm = 274e6 * i(vifp) / drive / 63
let idle_n_ppm = 274e6 * i(vifn) / drive
set step = "$&step_ppm"
set idle_n = "$&idle_n_ppm"

alter vts dc = $supply
op
let drive = v(VDD) - 0.74
let step_n_ppm = 274e6 * i(vifn) / drive / 63
let idle_p_ppm = 274e6 * i(vifp) / drive

echo "step_ppm = $step"
echo "step_n_ppm = $&step_n_ppm"
echo "lsb_ppm = $lsb"
echo "code0_ppm = $code0"
echo "idle_p_ppm = $&idle_p_ppm"
echo "idle_n_ppm = $idle_n"
.endc
.end
