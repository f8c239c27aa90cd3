jarmix two-tone on the test copy without injected AC
.include bench/jarmix_noinj.sp
.include bench/twotone_common.sp

.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix_noinj
.end
