cg_pair input conductance of one side at 2.4 GHz, fixed bias
* VG, VBN and the drains are held at their typical operating levels at every corner, so the
* current, and with it the conductance, moves with the corner

* BIAS
vvg VG 0 0.80
vvbn VBN 0 0.44
vdp DP 0 0.46
vdn DN 0 0.46

* AC CURRENT INTO SP
isp 0 SP dc 0 ac 1

xdut SP SN DP DN VG VBN 0 cg_pair

.save v(SP) v(SN) i(vdp)
.control
op
let idp_ma = -1000 * i(vdp)
let v_sp = v(SP)
print idp_ma v_sp
ac lin 1 2.4g 2.4g
let gin_ms = 1000 * real(1 / v(SP))
print gin_ms
.endc
.end
