jarmix two-tone on the test copy without injected AC
.include bench/jarmix_noinj.sp
.include bench/twotone_common.sp

xdut VDD 0 EN RFP RFN LOP LON IFP IFN jarmix_noinj
.end
