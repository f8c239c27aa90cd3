jarmix wake-up with EN toggled twice, one tone at LO+50 MHz, bias nodes saved
.include ip/jarmix.sp

.param en0={vdd}

* SUPPLY AND ENABLE
* en0 = vdd is the reference run; en0 = 0 wakes at 20 ns, sleeps at 320 ns and wakes again at 420 ns.
* 300 ns awake leaves each bias node time to be held within 2 mV before its part of the record ends.
ven ens 0 pwl(0 {en0} 20n {en0} 20.1n {vdd} 320n {vdd} 320.1n {en0} 420n {en0} 420.1n {vdd})
ren ens EN 50

.include bench/wakeup_sources.sp

.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix

.control
set wr_singlescale
set wr_vecnames
save v(IFP) v(IFN) v(RFP) v(RFN) v(EN) v(xdut.pd) v(xdut.vg) v(xdut.vbn) v(xdut.vba) v(xdut.vbb)
+ v(xdut.vbp) v(xdut.vblo) v(xdut.xbias.pg) v(xdut.xbias.ng) v(xdut.dp) v(xdut.dn) v(xdut.sp) v(xdut.sn)
+ v(xdut.lgp) v(xdut.lgn)

tran 2p 150n 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let ven = v(EN)
let ifcm = (v(IFP) + v(IFN)) / 2
let pd = v(xdut.pd)
let vg = v(xdut.vg)
let vbn = v(xdut.vbn)
let vba = v(xdut.vba)
let vbb = v(xdut.vbb)
let vbp = v(xdut.vbp)
let vblo = v(xdut.vblo)
let pg = v(xdut.xbias.pg)
let ng = v(xdut.xbias.ng)
let dpcm = (v(xdut.dp) + v(xdut.dn)) / 2
let spcm = (v(xdut.sp) + v(xdut.sn)) / 2
let lgcm = (v(xdut.lgp) + v(xdut.lgn)) / 2
wrdata wakeup_ref.txt vif vrf ven ifcm pd vg vbn vba vbb vbp vblo pg ng dpcm spcm lgcm

* GM/ID OF THE BIAS REPLICA
* The replica's devices run at the core's densities, so these turn a bias node's error into a current error
let sink_gm_id_per_v = @n.xdut.xbias.xqsk.nsg13_lv_nmos[gm] / @n.xdut.xbias.xqsk.nsg13_lv_nmos[ids]
let input_gm_id_per_v = @n.xdut.xbias.xqin.nsg13_lv_nmos[gm] / @n.xdut.xbias.xqin.nsg13_lv_nmos[ids]
let switch_gm_id_per_v = @n.xdut.xbias.xqsw.nsg13_lv_nmos[gm] / @n.xdut.xbias.xqsw.nsg13_lv_nmos[ids]
let bleed_gm_id_per_v = abs(@n.xdut.xbias.xqbl.nsg13_lv_pmos[gm] / @n.xdut.xbias.xqbl.nsg13_lv_pmos[ids])
let aux_gm_id_per_v = @n.xdut.xbias.xrax.nsg13_lv_nmos[gm] / @n.xdut.xbias.xrax.nsg13_lv_nmos[ids]
let tail_gm_id_per_v = @n.xdut.xbias.xdbb.nsg13_lv_nmos[gm] / @n.xdut.xbias.xdbb.nsg13_lv_nmos[ids]
print sink_gm_id_per_v input_gm_id_per_v switch_gm_id_per_v bleed_gm_id_per_v aux_gm_id_per_v tail_gm_id_per_v

alterparam en0=0
reset
tran 2p 720n 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let ven = v(EN)
let ifcm = (v(IFP) + v(IFN)) / 2
let pd = v(xdut.pd)
let vg = v(xdut.vg)
let vbn = v(xdut.vbn)
let vba = v(xdut.vba)
let vbb = v(xdut.vbb)
let vbp = v(xdut.vbp)
let vblo = v(xdut.vblo)
let pg = v(xdut.xbias.pg)
let ng = v(xdut.xbias.ng)
let dpcm = (v(xdut.dp) + v(xdut.dn)) / 2
let spcm = (v(xdut.sp) + v(xdut.sn)) / 2
let lgcm = (v(xdut.lgp) + v(xdut.lgn)) / 2
wrdata wakeup_toggle.txt vif vrf ven ifcm pd vg vbn vba vbb vbp vblo pg ng dpcm spcm lgcm
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
