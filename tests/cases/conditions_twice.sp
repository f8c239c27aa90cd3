* flo is set twice
.param flo=2.4g
.param fif1=10meg fif2=30meg
.param arf=25.1m alo=0.2
.param settle=50n window=100n
.param flo=3g
