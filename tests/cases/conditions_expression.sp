* fif2 is an expression, which the reader does not evaluate
.param flo=2.4g
.param fif1=10meg fif2={3 * fif1}
.param arf=25.1m alo=0.2
.param settle=50n window=100n
