im2_injector even-order current into DP at 20 MHz, two tones at 2.41 and 2.43 GHz
.include bench/twotone_conditions.sp
* The control section takes the timing and the product frequency from these vectors, because it expands no parameter.
.csparam settle={settle}
.csparam window={window}
.csparam stop={settle + window}
.csparam im2_hz={fif2 - fif1}

* SUPPLY AND BIAS AT THEIR TYPICAL LEVELS
vdd VDD 0 {vdd}
vba VBA 0 0.85
vbb VBB 0 0.475
vbp VBP 0 0.52

* RF SOURCE, 50 OHM A SIDE, SP AND SN AT 0.22 V
v1p s1p 0 dc 0.22 sin(0.22 {arf} {flo + fif1} 0 0 0)
v2p rfsp s1p sin(0 {arf} {flo + fif2} 0 0 0)
rsp rfsp SP 50
v1n s1n 0 dc 0.22 sin(0.22 {-arf} {flo + fif1} 0 0 0)
v2n rfsn s1n sin(0 {-arf} {flo + fif2} 0 0 0)
rsn rfsn SN 50

* DRAINS HELD AT THE QUAD'S LEVEL
vdp DP 0 0.44
vdn DN 0 0.44

xdut SP SN DP DN VBA VBB VBP VDD 0 im2_injector

.save i(vdp) i(vdn)
.control
* The tones share a period of the window, so the window after the settle time holds whole cycles of every
* tone and product. The settle time covers ten time constants of the gate bias.
tran 2p $&stop $&settle
linearize
let samples = length(time)
let span = time[samples - 1] - time[0]
if samples < 0.8 * window / 2e-12 or span < 0.999 * window
  echo "transient stopped short: $&samples points over $&span s"
else
  * the last point repeats the first one a period later and would leak the DC into the bin
  let last = samples - 2
  let idp = i(vdp)[0,last]
  let phase = 2 * pi * im2_hz * time[0,last]
  let re20 = 2 * mean(idp * cos(phase))
  let im20 = 2 * mean(idp * sin(phase))
  let inj20_ua = 1e6 * sqrt(re20 * re20 + im20 * im20)
  let dp_ma = 1000 * mean(idp)
  let dn_ma = 1000 * mean(i(vdn)[0,last])
  print dp_ma dn_ma
  print inj20_ua
end
.endc
.end
