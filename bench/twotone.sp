jarmix two-tone, tones at LO+10 and LO+30 MHz, tone 2 at 0 and 180 degrees
.include ip/jarmix.sp
.include bench/twotone_common.sp

xdut VDD 0 EN RFP RFN LOP LON IFP IFN jarmix
.end
