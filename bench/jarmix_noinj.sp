* jarmix test copy: the aux pair senses VSS instead of SP and SN, so the injector keeps its DC and loses its AC
* The instance order is the top's, so one seed draws the same mismatch in both.
.subckt jarmix_noinj VDD VSS EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS
xdcblock RFP RFN SP SN VSS rf_dcblock
xcg SP SN DP DN VG VBN VSS cg_pair
xinj VSS VSS DP DN VBA VBB VBP VDD VSS im2_injector
xquad DP DN LGP LGN IFP IFN VSS quad
xlobias LOP LON LGP LGN VBLO VSS lo_bias
xload IFP IFN PD VDD VSS if_load
xbias EN PD VG VBN VBA VBB VBP VBLO VDD VSS bias
xtrim IFP IFN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS VDD VSS if_trim

* INTER-BLOCK WIRE ESTIMATES
cwsp SP VSS 20f
cwsn SN VSS 20f
cwdp DP VSS 30f
cwdn DN VSS 30f
cwifp IFP VSS 20f
cwifn IFN VSS 20f
cwvg VG VSS 10f
cwvbn VBN VSS 10f
cwvblo VBLO VSS 10f
cwvbp VBP VSS 10f
.ends
