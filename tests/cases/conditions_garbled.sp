* arf carries a unit that ngspice would drop and the reader does not take
.param flo=2.4g
.param fif1=10meg fif2=30meg
.param arf=25.1mV alo=0.2
.param settle=50n window=100n
