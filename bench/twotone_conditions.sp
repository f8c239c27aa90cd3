* Two-tone test conditions, shared by the two-tone benches and jarmix.twotone
* jarmix.twotone parses these lines itself, so every value must stay a plain number with an optional scale suffix.

* LO AND TONES
* The tones sit at flo + fif1 and flo + fif2
.param flo=2.4g
.param fif1=10meg fif2=30meg

* LEVELS A SIDE, FROM 50 OHM
* 25.1 mV is -25 dBm available from the 100 ohm differential source, rounded to 0.1 mV
.param arf=25.1m
.param alo=0.2

* TIMING
* The figures are read over the window that follows the settle time
.param settle=50n window=100n
