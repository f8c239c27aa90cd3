* Other two-tone conditions, in mixed case: the LO at 0.8 GHz and the tones 6 dB above -25 dBm
.PARAM flo=800MEG
.param fif1=5Meg fif2=15meg
.param arf=50.2m alo=0.3
.param settle=20n window=2e-7
