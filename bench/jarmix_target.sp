* jarmix test copy for the IM2 target diagnostic: the no-injection copy with ideal IM2 paths into DP and DN
* The aux pair senses VSS, so the injector keeps its DC and loses its AC; the ideal paths stand in for its AC.
* The instance order is the top's and the ideal paths come last, so one seed draws the same mismatch as the top.
.subckt jarmix_target VDD VSS EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS lf_re=0 lf_im=0 hf_re=0 hf_im=0
xdcblock RFP RFN SP SN VSS rf_dcblock
xcg SP SN DP DN VG VBN VSS cg_pair
xinj VSS VSS DP DN VBA VBB VBP VDD VSS im2_injector
xquad DP DN LGP LGN IFP IFN VSS quad
xlobias LOP LON LGP LGN VBLO VSS lo_bias
xload IFP IFN PD VDD VSS if_load
xbias EN PD VG VBN VBA VBB VBP VBLO VDD VSS bias
xtrim IFP IFN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS VDD VSS if_trim
xideal SP SN DP DN im2_ideal lf_re={lf_re} lf_im={lf_im} hf_re={hf_re} hf_im={hf_im}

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
