* The window is missing
.param flo=2.4g
.param fif1=10meg fif2=30meg
.param arf=25.1m alo=0.2
.param settle=50n
