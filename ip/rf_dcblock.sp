* RF input coupling
.subckt rf_dcblock RFP RFN SP SN VSS
* 12 pF keeps the series reactance near 5 ohm at 2.4 GHz and the SP divider loss under 0.2 dB.
* The bottom plate (second pin) faces the RF pin, where the 50 ohm source absorbs its substrate load.
xcp SP RFP cap_cmim w=89u l=89u
xcn SN RFN cap_cmim w=89u l=89u

* BOTTOM-PLATE ESTIMATES
* The kit's cap_rfcmim formulas at 89 x 89 um: 66 fF of oxide into a substrate node, which has
* 100 fF and 446 ohm to ground. They stand until the leaf is drawn and extracted.
coxp RFP BPP 66f
csubp BPP VSS 100f
rsubp BPP VSS 446
coxn RFN BPN 66f
csubn BPN VSS 100f
rsubn BPN VSS 446

* WIRE ESTIMATES
cwp SP VSS 15f
cwn SN VSS 15f
.ends
