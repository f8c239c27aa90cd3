jarmix two-tone, tones at LO+10 and LO+30 MHz, tone 2 at 0 and 180 degrees
.include ip/jarmix.sp
.include bench/twotone_common.sp

.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix
.end
