* IM2 generator and injection mirror
.subckt im2_injector SP SN DP DN VBA VBB VBP VDD VSS
* SENSE COUPLING
* 0.5 pF into the aux gate keeps the SP load small; 10 kohm from VBA gives a 5 ns bias settling
xccp SP GAP cap_cmim w=18u l=18u
xccn SN GAN cap_cmim w=18u l=18u
xrbp VBA GAP VSS rppd w=0.5u l=19u
xrbn VBA GAN VSS rppd w=0.5u l=19u

* AUX PAIR
* drains tied, so only even-order current reaches the mirror; 0.4 mA at 10 uA/um sits near the peak of gm'
xauxp MD GAP TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=8
xauxn MD GAN TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=8

* TAIL
* the sink degenerates the even-order current at 20 MHz as SP does for the input pair
xtail TAIL VBB VSS VSS sg13_lv_nmos w=64u l=0.3u ng=16
* 0.15 pF, not a full bypass: at 4.82 GHz its partial degeneration gives the phase lead that the mirror pole takes back
xctail TAIL VSS cap_cmim w=10u l=10u

* MIRROR
* 1:8, so the aux current reaches DP and DN as 0.1 mA of DC and the quad keeps its current at slow_cold
xdiode MD MD VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xoutp DP MD VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
xoutn DN MD VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1

* BLEED
* 24 times the replica source in the bias, which takes what the quad's headroom leaves. Narrow and short,
* so they add little capacitance at DP; fingers of 1.333 um as in the replica
xbleedp DP VBP VDD VDD sg13_lv_pmos w=32u l=0.15u ng=24
xbleedn DN VBP VDD VDD sg13_lv_pmos w=32u l=0.15u ng=24

.ends
