jarmix start-up, supply ramp (10 us unless set) with EN high, every node from zero
.include ip/jarmix.sp

* SUPPLY RAMP, EN TIED TO IT
.param ramp=10u
.csparam ramp_s={ramp}
vdd VDD 0 pwl(0 0 {ramp} {vdd})
ren VDD EN 50

* RF PORT, NO SIGNAL
rsp RFP 0 50
rsn RFN 0 50

* LO PORT, NO SIGNAL
rlop LOP 0 50
rlon LON 0 50

* BASEBAND FILTER INPUT
vcm vcm 0 0.6
rifp IFP vcm 5k
rifn IFN vcm 5k
cifp IFP 0 2p
cifn IFN 0 2p

.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix

.control
save i(vdd) v(IFP) v(IFN) v(vcm) @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids] @n.xdut.xload.xhdr.nsg13_lv_pmos[ids]
* the record runs 10 us past the ramp, and the end current is the mean of its last microsecond
let stop_s = ramp_s + 10u
let last_s = stop_s - 1u
let step_s = ramp_s / 1000
tran $&step_s $&stop_s 0 20n uic
meas tran idd_end avg i(vdd) from=$&last_s to=$&stop_s
let idd_ma = -1000 * idd_end

* CORE START
let core = @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids]
meas tran core_end avg core from=$&last_s to=$&stop_s
let core_half = core_end / 2
meas tran core_start_s when core=core_half rise=1
let core_ua = 1e6 * core_end
let core_start_us = 1e6 * core_start_s
let ramp_us = 1e6 * ramp_s

* QUAD CURRENT
* The sinks draw the same supply current whichever way the bleed loop settles, so the quad's own current
* shows a loop that latched with the bleed taking everything. It is the IF header's current less what the
* baseband inputs take, halved, since the extracted quad's devices are renumbered
let quad = (@n.xdut.xload.xhdr.nsg13_lv_pmos[ids] - (v(IFP) + v(IFN) - 2 * v(vcm)) / 5k) / 2
meas tran quad_end avg quad from=$&last_s to=$&stop_s
let quad_ma = 1000 * quad_end
print idd_ma core_ua core_start_us ramp_us quad_ma
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
