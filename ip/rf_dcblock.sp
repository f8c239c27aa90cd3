* RF input coupling
.subckt rf_dcblock RFP RFN SP SN
* 12 pF keeps the series reactance near 5 ohm at 2.4 GHz and the SP divider loss under 0.2 dB
xcp RFP SP cap_cmim w=89u l=89u
xcn RFN SN cap_cmim w=89u l=89u

* WIRE ESTIMATES
cwp SP 0 15f
cwn SN 0 15f
.ends
