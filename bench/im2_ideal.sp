* Ideal IM2 paths, for design benches only; the IP holds no ideal source.
* A squarer of the SP and SN voltages drives two controlled paths whose current enters DP and DN alike.
* Gains are A/V^2 of the square's component, given in phase (re) and in quadrature (im, a lead of 90 degrees):
*   low-pass path at 20 MHz (f2 - f1): lf_re, lf_im
*   high-pass path at 4.82 GHz (2 f1): hf_re, hf_im
* Each path's own filter phase and loss are divided out, so the current phasor at the pin is the gain times the square's.
* The square is sensed as a voltage, so the 2LO ripple current at DP is neither sensed nor cancelled.
.subckt im2_ideal SP SN DP DN lf_re=0 lf_im=0 hf_re=0 hf_im=0
+ wl={2 * 3.14159265358979 * 20e6} wh={2 * 3.14159265358979 * 4.82e9}
+ xl={20e6 / 100e6} xh={4.82e9 / 1e9}

* AC PARTS OF SP AND SN
* buffered, then a 1 us high-pass that starts from zero at the operating point
esp bsp 0 SP 0 1
csp bsp hsp 1n
rsp hsp 0 1k
esn bsn 0 SN 0 1
csn bsn hsn 1n
rsn hsn 0 1k

* SQUARER, in volts standing for V^2, as a tied-drain pair sums the two squares
bsq q 0 v = 0.5 * (v(hsp) * v(hsp) + v(hsn) * v(hsn))

* LOW-PASS PATH
* three buffered 100 MHz sections leave 4.82 GHz about 1e-5 down, quadrature included
rl1 q l1 1k
cl1 l1 0 1.59155p
el1 m1 0 l1 0 1
rl2 m1 l2 1k
cl2 l2 0 1.59155p
el2 m2 0 l2 0 1
rl3 m2 l3 1k
cl3 l3 0 1.59155p
el3 m3 0 l3 0 1
* the current of 1 pF is the derivative, a 90 degree lead
cdl m3 dl 1p
vdl dl 0 0

* HIGH-PASS PATH
* two buffered 1 GHz sections leave 20 MHz 4e-4 down
ch1 q h1 0.159155p
rh1 h1 0 1k
eh1 n1 0 h1 0 1
ch2 n1 h2 0.159155p
rh2 h2 0 1k
eh2 n2 0 h2 0 1
cdh n2 dh 1p
vdh dh 0 0

* COMPLEX GAINS
* path response: low-pass (1 + j xl)^-3, high-pass (j xh / (1 + j xh))^2; (a + j b) = (re + j im) / response
.param la = {(lf_re * cos(3 * atan(xl)) - lf_im * sin(3 * atan(xl))) * pow(1 + xl * xl, 1.5)}
.param lb = {(lf_im * cos(3 * atan(xl)) + lf_re * sin(3 * atan(xl))) * pow(1 + xl * xl, 1.5) / (1e-12 * wl)}
.param ha = {(hf_re * cos(2 * atan(1 / xh)) + hf_im * sin(2 * atan(1 / xh))) * (1 + 1 / (xh * xh))}
.param hb = {(hf_im * cos(2 * atan(1 / xh)) - hf_re * sin(2 * atan(1 / xh))) * (1 + 1 / (xh * xh)) / (1e-12 * wh)}
bil il 0 v = {la} * v(l3) + {lb} * i(vdl)
bih it il v = {ha} * v(h2) + {hb} * i(vdh)

* INJECTION, the same current into each drain node
gp 0 DP it 0 1
gn 0 DN it 0 1
.ends
