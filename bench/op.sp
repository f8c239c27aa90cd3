jarmix operating point, LO at rest so the quad sits at the crossing
.include ip/jarmix.sp

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50

* PORTS AT REST
rsp RFP 0 50
rsn RFN 0 50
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
op
let idd_ma = -1000 * i(vdd)
let v_sp = v(xdut.sp)
let v_dp = v(xdut.dp)
let v_if = v(IFP)
let offset_if_mv = 1000 * (v(IFP) - v(IFN))
let v_vg = v(xdut.vg)
let v_vbn = v(xdut.vbn)
let v_vblo = v(xdut.vblo)
let v_vba = v(xdut.vba)
let v_vbb = v(xdut.vbb)
let v_ng = v(xdut.xbias.ng)
let v_pg = v(xdut.xbias.pg)
let v_su = v(xdut.xbias.su)
let v_pd = v(xdut.pd)
let v_sr = v(xdut.xbias.sr)
let v_srx = v(xdut.xbias.srx)
let v_dr = v(xdut.xbias.dr)
let v_vbp = v(xdut.vbp)
let v_fr = v(xdut.xbias.fr)
let v_dx = v(xdut.xbias.dx)

* CURRENTS
* The drawn leaves are simulated from their extraction, whose devices are renumbered, so the core's currents
* come from the IF load's header and from the bias's 1/24 replica of a core side
let i_header = @n.xdut.xload.xhdr.nsg13_lv_pmos[ids]
let i_baseband = (v(IFP) + v(IFN) - 2 * v(vcm)) / 5k
let i_quad = 1000 * (i_header - i_baseband) / 2
let i_in_replica = 24000 * @n.xdut.xbias.xqin.nsg13_lv_nmos[ids]
let i_bleed_replica = 24000 * @n.xdut.xbias.xqbl.nsg13_lv_pmos[ids]
let i_steered = 1e6 * @n.xdut.xbias.xqpa.nsg13_lv_nmos[ids]
let i_tail = 1e6 * @n.xdut.xbias.xqta.nsg13_lv_nmos[ids]
let i_vblo = 1e6 * @n.xdut.xbias.xrsw.nsg13_lv_nmos[ids]
let i_vg = 1e6 * @n.xdut.xbias.xrvg.nsg13_lv_nmos[ids]
let i_core = 1000 * @n.xdut.xbias.xcn1.nsg13_lv_nmos[ids]
let vdsat_feed = @n.xdut.xbias.xpbla.nsg13_lv_pmos[vdss]

* STACK MARGINS
* Vds less vdss, the vdss of the replica's sink, input device and switch, which run at the core's densities;
* VBLO below VDD - 0.1 V
let vdsat_sink = @n.xdut.xbias.xqsk.nsg13_lv_nmos[vdss]
let vdsat_in = @n.xdut.xbias.xqin.nsg13_lv_nmos[vdss]
let vdsat_sw = @n.xdut.xbias.xqsw.nsg13_lv_nmos[vdss]
let margin_sink_mv = 1000 * (v_sp - vdsat_sink)
let margin_input_mv = 1000 * (v_dp - v_sp - vdsat_in)
let margin_switch_mv = 1000 * (v_if - v_dp - vdsat_sw)
let margin_vblo_mv = 1000 * (v(VDD) - 0.1 - v_vblo)
* headroom above DP, held in the replica and found in the core
let headroom_replica_mv = 1000 * (v_fr - v_dx)
let headroom_core_mv = 1000 * (v_if - v_dp)
print margin_sink_mv margin_input_mv margin_switch_mv margin_vblo_mv headroom_replica_mv headroom_core_mv
print i_quad i_in_replica i_bleed_replica i_core vdsat_in vdsat_sink vdsat_sw
print offset_if_mv
print idd_ma v_sp v_dp v_if v_vg v_vbn v_vblo v_vba v_vbb v_ng v_pg v_su v_pd v_sr v_srx v_dr v_vbp v_fr v_dx i_steered i_tail i_vblo i_vg vdsat_feed
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
