* Constant-gm bias with start-up, power-down and EN inverters
.subckt bias EN PD VG VBN VBA VBB VBP VBLO VDD VSS
* EN INVERTERS
* PD drives the if_load header gate, about 0.6 pF, so its inverter is the stronger one
xpdn PD EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpdp PD EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xenn ENI PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xenp ENI PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* CORE
* wide PMOS at low overdrive, so the VBLO source still has headroom 0.17 V below VDD
xcp1 NG PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xcp2 PG PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
* 130 uA a branch at typical
xcn1 NG NG VSS VSS sg13_lv_nmos w=4u l=0.18u ng=1
* four times the width of xcn1, as four copies for matching, so gm of xcn1 is near 1/Rs
xcn2a PG NG NS VSS sg13_lv_nmos w=4u l=0.18u ng=1
xcn2b PG NG NS VSS sg13_lv_nmos w=4u l=0.18u ng=1
xcn2c PG NG NS VSS sg13_lv_nmos w=4u l=0.18u ng=1
xcn2d PG NG NS VSS sg13_lv_nmos w=4u l=0.18u ng=1
* on-chip rppd, so the input match tracks the sheet resistance and not an external part
xrs NS VSS VSS rppd w=2u l=6.6u

* START-UP
* the long PMOS leaks a few uA, and xsun holds SU low once NG is up, so xsu injects only from the zero-current state
xsup SU PD VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
xsun SU NG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xsu PG SU NG VSS sg13_lv_nmos w=1u l=0.13u ng=1

* SINK AND TAIL GATES
* L 0.3 um as in the sinks and the injector tail; 1:22 to the sinks, 1:7 to the tail (0.8 mA)
xpbn VBN PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xdbn VBN VBN VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2
xpbb VBB PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xdbb VBB VBB VSS VSS sg13_lv_nmos w=9u l=0.3u ng=2

* BLEED GATE
* A replica of one side of the core at 1/24 (sink, input device, bleed source, the side's two switches as one
* device, load) stands on VBN, VG and VBLO. The loop holds its switch drain FR 60 to 80 mV above REF, the pair's
* offset at its steered share, so the bleed takes what the quad's headroom leaves
xqsk SXR VBN VSS VSS sg13_lv_nmos w=11u l=0.3u ng=2
xqin DX VG SXR VSS sg13_lv_nmos w=5u l=0.13u ng=1
xqsw FR VBLO DX VSS sg13_lv_nmos w=5u l=0.13u ng=1
xqld VDD FR VSS rppd w=1u l=25.3u
xqbl DX VBP VDD VDD sg13_lv_pmos w=1.333u l=0.15u ng=1

* REF is VBLO less the Vgs of a switch-length device at 0.1 uA/um; its threshold tracks the switches', so the
* headroom held above DP stays near 0.3 V at every corner where an I times R would grow 80 mV at fast and hot ones
xqrf VBLO VBLO REF VSS sg13_lv_nmos w=40u l=0.13u ng=8
xqrs REF VBN VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1

* steering pair in weak inversion, tail a 48th of a sink
xqta QT VBN VSS VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xqpa BQ1 REF QT VSS sg13_lv_nmos w=20u l=0.5u ng=4
xqpb VDD FR QT VSS sg13_lv_nmos w=20u l=0.5u ng=4

* The steered current reaches the bleed's diode through a PMOS and an NMOS mirror, because VBP sits below the
* pair's common source at fast corners
xdbr BQ1 BQ1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
xmbr BQ BQ1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
xdbq BQ BQ VSS VSS sg13_lv_nmos w=4u l=0.3u ng=1
xmbq VBP BQ VSS VSS sg13_lv_nmos w=8u l=0.3u ng=2
* L 0.3 um halves the diode against the replica bleed, which doubles the loop gain
xdbp VBP VBP VDD VDD sg13_lv_pmos w=1.333u l=0.3u ng=1

* COMMON-GATE BIAS
* an input-pair replica stands on SR, which carries the VG and VBLO branches; I times an rppd
* tracks Vdsat under a constant-gm bias, so SP follows the sink's Vdsat
xpvg VG PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xrvg VG VG SR VSS sg13_lv_nmos w=6u l=0.13u ng=1
* 460 uA through 0.45 kohm puts SR, and so SP, near 0.22 V, 50 mV above the sink's Vdsat
xrsr SR SRX VSS rppd w=2u l=3.2u
* foot of the replica stack, opened by NG until the core runs, so VBLO waits at VDD
* with no path to discharge it; about 30 mV at 460 uA, counted in SR
xonsr SRX NG VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16

* LO GATE BIAS
* a switch replica near the crossing density (11 uA/um) on DR, 0.22 V above SR for the input pair's Vds;
* three times the branch current, so 1/gm plus the rppd times the 7 pF on VBLO stays under 8 ns at slow_cold
xpbla VBLO PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xpblb VBLO PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xpblc VBLO PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xrsw VBLO VBLO DR VSS sg13_lv_nmos w=30u l=0.13u ng=6
xrdr DR SR VSS rppd w=2u l=5u

* AUX GATE BIAS
* an aux-pair replica standing on 0.3 V, so the injector tail keeps its Vdsat
xpba VBA PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xrax VBA VBA SA VSS sg13_lv_nmos w=10u l=0.13u ng=2
xrsa SA VSS VSS rppd w=2u l=17.4u

* POWER-DOWN
* EN low turns the PMOS sources off and grounds the NMOS gate lines, so no DC path is left
xoffpg PG ENI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xoffng NG PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoffsu SU PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoffbn VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoffbb VBB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VG is grounded to turn the input pair off. With VG high, the baseband common mode on the IF pins reached SP
* through the quad and the input pair, and the sinks leaked about 4 uA from it at fast_hot
xoffvg VG PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VBLO and the LO gates rest at VDD, 0.14 to 0.19 V above their level, because the replica diode pulls them down
* in a few ns once the foot closes, while the sources would take far longer to charge the LO coupling from VSS
xoffbl VBLO ENI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xoffba VBA PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xoffbq BQ PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* the bleed gate is pulled to VDD, since its diode alone would leave the wide bleed sources leaking
xoffbp VBP ENI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* DECOUPLING
* VG is the input pair's RF ground, 4 pF is 8 ohm at 4.82 GHz
xcvg VG VSS cap_cmim w=52u l=52u
xcbn VBN VSS cap_cmim w=36u l=36u
xcbl VBLO VSS cap_cmim w=26u l=26u
xcba VBA VSS cap_cmim w=26u l=26u
xcbb VBB VSS cap_cmim w=26u l=26u
* the bleed loop's dominant pole; to VDD, so the bleed's Vsg holds against supply ripple
xcbp VBP VDD cap_cmim w=36u l=36u
.ends
