* RF input coupling
.subckt rf_dcblock RFP RFN SP SN VSS
* 12 pF a side keeps the series reactance near 5 ohm at 2.4 GHz and the SP divider loss under 0.2 dB. Each side is
* two 89 x 44.5 um units, because the kit allows at most 5625 um2 of MIM a device.
* The bottom plate (second pin) faces the RF pin, where the 50 ohm source absorbs its substrate load.
xcp1 SP RFP cap_cmim w=89u l=44.5u
xcp2 SP RFP cap_cmim w=89u l=44.5u
xcn1 SN RFN cap_cmim w=89u l=44.5u
xcn2 SN RFN cap_cmim w=89u l=44.5u
.ends
