import math
import re
from dataclasses import dataclass
from pathlib import Path

from jarmix.trim import PINS as TRIM_PINS
from jarmix.twotone import IF1, IF2, LO, LO_AMPLITUDE, RF_AMPLITUDE, SETTLE, WINDOW

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "jarmix.sp"

IF = IF1
HARMONICS = 5  # the RF grid runs n * RF for n = 1 to HARMONICS
PROBED = ("SP", "SN", "DP", "DN", "VBLO", "VG", "VBN")
SWEEP_LO = 0.8  # switching sweep of the differential gate voltage, +- V
CYCLE_PHASES = 16  # quasi-static points in a quarter LO period
MAX_STEP = 5e-12  # transient step bound, as in the two-tone bench
STEPS_PER_LO = 40  # at least, in one LO period; 5 GHz has 40
TRIM_ZERO = " ".join("0" for _ in TRIM_PINS)  # every TRIM pin at VSS, the untrimmed loads


@dataclass(frozen=True)
class Frequencies:
    """LO and IF of one model point; the RF tone sits at LO + IF, the second two-tone tone at LO + 3 IF."""
    lo: float = LO
    intermediate: float = IF

    @property
    def rf(self):
        return self.lo + self.intermediate

    @property
    def second_tone(self):
        return self.lo + 3 * self.intermediate


# The model reads every two-tone product at a multiple of the IF, which needs tone 2 at three times its offset.
if IF2 != 3 * IF:
    raise ValueError(f"tone 2 sits {IF2 / 1e6:g} MHz above the LO, not three times the IF of {IF / 1e6:g} MHz")

TODAY = Frequencies()


def check_plan(frequencies):
    """The transient runs read their bins over one window, which must hold whole periods of the LO and both tones,
    and the step bound must resolve the LO."""
    for name, frequency in (("LO", frequencies.lo), ("tone 1", frequencies.rf), ("tone 2", frequencies.second_tone)):
        periods = frequency * WINDOW
        if abs(periods - round(periods)) > 1e-6 * periods:
            raise ValueError(f"the {WINDOW * 1e9:g} ns window holds {periods:.6g} periods of {name} at "
                             f"{frequency / 1e9:.6g} GHz, not a whole number")
    steps = 1 / (frequencies.lo * MAX_STEP)
    if steps < STEPS_PER_LO * (1 - 1e-9):
        raise ValueError(f"a {MAX_STEP * 1e12:g} ps step bound leaves {steps:.3g} steps in an LO period at "
                         f"{frequencies.lo / 1e9:.6g} GHz, fewer than {STEPS_PER_LO}")


@dataclass
class Setup:
    header: Path
    netlist: Path
    top: Path = TOP


def number(value):
    return f"{value:.10g}"


def rf_grid(frequencies=TODAY):
    rf = frequencies.rf
    return f"ac lin {HARMONICS} {number(rf)} {number(HARMONICS * rf)}"


def ac_point(frequency):
    return f"ac lin 1 {number(frequency)} {number(frequency)}"


def probe_top(text, nets=PROBED, name="jarmix_probe"):
    """The top subcircuit with inner nets brought out as extra ports, so that a deck can drive or load them."""
    match = re.search(r"^\.subckt\s+jarmix\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("no .subckt jarmix ... .ends in the top")
    ports, body = match.group(1).split(), match.group(2)
    body_nets = {token.lower() for line in body.splitlines()
                 if line.strip() and not line.lstrip().startswith(("*", "."))
                 for token in line.split()[1:]}
    for net in nets:
        if net.lower() in {port.lower() for port in ports}:
            raise ValueError(f"{net} is already a port of the top")
        if net.lower() not in body_nets:
            raise ValueError(f"the top has no net {net}")
    return f".subckt {name} {' '.join(ports + list(nets))}\n{body}.ends {name}\n"


def preamble(title, setup):
    return f"{title}\n.include {setup.header}\n.include {setup.netlist}\n"


SUPPLY = """
* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50
"""

BASEBAND = """
* BASEBAND FILTER INPUT
vcm vcm 0 0.6
rifp IFP vcm 5k
rifn IFN vcm 5k
cifp IFP 0 2p
cifn IFN 0 2p
"""

# RF port terminated, LO port at rest, and differential test currents at SP and DP, all off
REST_PORTS = """* RF PORT, 50 OHM A SIDE
vrfp rfsp 0 dc 0 ac 0
vrfn rfsn 0 dc 0 ac 0 180
rsp rfsp RFP 50
rsn rfsn RFN 50

* LO PORT AT REST
rlop LOP 0 50
rlon LON 0 50

* DIFFERENTIAL TEST CURRENTS
isp 0 SP dc 0 ac 0
isn 0 SN dc 0 ac 0 180
idp 0 DP dc 0 ac 0
idn 0 DN dc 0 ac 0 180
"""


# WHOLE MIXER AT REST

def mixer_rest(setup, frequencies=TODAY):
    probe = probe_top(setup.top.read_text())
    return preamble("jarmix model: operating point, SP and DP admittances and input-stage noise, LO at rest",
                    setup) + probe + SUPPLY + BASEBAND + f"""
{REST_PORTS}
xdut VDD 0 EN RFP RFN LOP LON IFP IFN {TRIM_ZERO} {' '.join(PROBED)} jarmix_probe

.control
set filetype=ascii
op
write rest_op.raw v(sp) v(dp) v(vg) v(vbn) v(vblo) v(ifp)

* SP ADMITTANCE, RF PINS OPEN
alter rsp = 1e12
alter rsn = 1e12
alter @isp[acmag] = 1
alter @isn[acmag] = 1
{rf_grid(frequencies)}
write rest_sp.raw v(sp) v(sn)

* DP ADMITTANCE, RF PINS TERMINATED
alter rsp = 50
alter rsn = 50
alter @isp[acmag] = 0
alter @isn[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
{rf_grid(frequencies)}
write rest_dp.raw v(dp) v(dn)

* RF DRIVE, 1 V DIFFERENTIAL
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
{rf_grid(frequencies)}
write rest_rf.raw v(rfp) v(rfn) v(sp) v(sn) v(dp) v(dn)

* NOISE AT DP
noise v(dp,dn) vrfp lin {HARMONICS} {number(frequencies.rf)} {number(HARMONICS * frequencies.rf)} 1
* a noise sweep of several points ends on its integrated plot; the densities are the plot before
setplot previous
write rest_noise.raw
.endc
.end
"""


# BLOCKS

def held_input(v_sp, v_dp, v_vg, v_vbn):
    """The input pair and its sinks with SP, DP, the gate and the sink bias held by sources."""
    return f"""xcg SP SN DP DN VG VBN 0 cg_pair
vsp SP 0 dc {number(v_sp)}
vsn SN 0 dc {number(v_sp)}
vdp DP 0 dc {number(v_dp)}
vdn DN 0 dc {number(v_dp)}
vg VG 0 dc {number(v_vg)}
vbn VBN 0 dc {number(v_vbn)}
"""


def input_sweep(setup, v_sp, v_dp, v_vg, v_vbn, span=0.08, step=0.002):
    return preamble("jarmix model: input device swept at its source, gate and drain held", setup) + f"""
{held_input(v_sp, v_dp, v_vg, v_vbn)}
.control
set filetype=ascii
dc vsp {number(v_sp - span)} {number(v_sp + span)} {number(step)}
let id = -i(vdp)
write input_sweep.raw id
.endc
.end
"""


def dc_block(setup, v_sp, frequencies=TODAY):
    return preamble("jarmix model: DC block into a held SP node", setup) + f"""
xdc RFP RFN SP SN 0 rf_dcblock
vrfp RFP 0 dc 0 ac 1
vrfn RFN 0 dc 0 ac 1 180
vsp SP 0 dc {number(v_sp)}
vsn SN 0 dc {number(v_sp)}

.control
set filetype=ascii
{rf_grid(frequencies)}
let iblock = i(vsp)
write dc_block.raw v(rfp) iblock
.endc
.end
"""


def quad_block(v_vblo):
    """Quad with its drain currents sensed, its gate network, the IF load and the baseband filter input."""
    return f"""
* QUAD, DRAINS SENSED
xq DP DN LGP LGN QP QN 0 quad
vsensep QP IFP 0
vsensen QN IFN 0

* GATE BIAS
* One lo_bias copy a gate, its other half idle, so that each gate can take its own DC level
xlbp LOP LOX1 LGP LGX1 VBLOP 0 lo_bias
xlbn LOX2 LON LGX2 LGN VBLON 0 lo_bias
vblop VBLOP 0 dc {number(v_vblo)}
vblon VBLON 0 dc {number(v_vblo)}
vlop lsp 0 dc 0 ac 0
vlon lsn 0 dc 0 ac 0 180
rlop lsp LOP 50
rlon lsn LON 50
rlox1 LOX1 0 50
rlox2 LOX2 0 50

* IF LOAD
xload IFP IFN PD VDD 0 if_load
vdd VDD 0 {{vdd}}
vpd PD 0 dc 0
{BASEBAND}
* DIFFERENTIAL TEST CURRENTS
itp 0 DP dc 0 ac 0
itn 0 DN dc 0 ac 0 180
iip 0 IFP dc 0 ac 0
iin 0 IFN dc 0 ac 0 180
"""


def ac_test(node, magnitude):
    pair = {"dp": ("itp", "itn"), "if": ("iip", "iin")}[node]
    return "\n".join(f"alter @{source}[acmag] = {magnitude}" for source in pair)


def quad_linear(setup, v_dp, v_vblo, frequencies=TODAY):
    return preamble("jarmix model: quad at the LO crossing with its gate network and IF load", setup) \
        + quad_block(v_vblo) + f"""
* DP HELD FOR THE OPERATING POINT, THEN FED BY CURRENT SOURCES
vhp HP 0 dc {number(v_dp)}
vhn HN 0 dc {number(v_dp)}
rhp HP DP 1m
rhn HN DN 1m
iqp DP 0 dc 0
iqn DN 0 dc 0

.control
set filetype=ascii
op
let iq_p = i(vhp)
let iq_n = i(vhn)
write quad_op.raw iq_p iq_n v(ifp) v(ifn)
alter rhp = 1e12
alter rhn = 1e12
alter iqp dc = iq_p
alter iqn dc = iq_n

* QUAD ADMITTANCE
{ac_test("dp", 1)}
{rf_grid(frequencies)}
write quad_y.raw v(dp) v(dn)

* LO AT THE GATES, 1 V A SIDE
{ac_test("dp", 0)}
alter @vlop[acmag] = 1
alter @vlon[acmag] = 1
{ac_point(frequencies.lo)}
write quad_lo.raw v(lgp) v(lgn)
.endc
.end
"""


def switch_sweep(setup, i_quad, v_if, v_vblo, step_fraction=0.01):
    step = step_fraction * i_quad
    sweep = f"dc vlo {number(-SWEEP_LO)} {number(SWEEP_LO)} 0.004"
    return preamble("jarmix model: switch pairs swept against the differential gate voltage", setup) + f"""
xq DP DN LGP LGN IFP IFN 0 quad
iqp DP 0 dc {number(i_quad + step)}
iqn DN 0 dc {number(i_quad - step)}
vifp IFP 0 dc {number(v_if)}
vifn IFN 0 dc {number(v_if)}

* GATES AT VBLO +- HALF THE SWEPT VOLTAGE
vb VB 0 dc {number(v_vblo)}
vlo LO 0 dc 0
elgp LGP VB LO 0 0.5
elgn LGN VB LO 0 -0.5

.control
set filetype=ascii
{sweep}
let difference = i(vifn) - i(vifp)
write switch_high.raw difference
alter iqp dc = {number(i_quad - step)}
alter iqn dc = {number(i_quad + step)}
{sweep}
let difference = i(vifn) - i(vifp)
write switch_low.raw difference
.endc
.end
""", 4 * step


def if_products(frequencies):
    """The IF bins of the two-tone products, 1 to 5 times the IF."""
    intermediate = frequencies.intermediate
    return f"ac lin 5 {number(intermediate)} {number(5 * intermediate)}"


def cycle_phases(amplitude):
    """Differential gate voltages at the middle of CYCLE_PHASES equal steps of a quarter LO period."""
    return [amplitude * math.cos((k + 0.5) * math.pi / 2 / CYCLE_PHASES) for k in range(CYCLE_PHASES)]


def quad_cycle(setup, i_quad, v_dp, v_if, v_vblo, amplitude, frequencies=TODAY):
    steps = []
    for k, v_lo in enumerate(cycle_phases(amplitude)):
        steps.append(f"""
* PHASE {k}
alter vblop dc = {number(v_vblo + v_lo / 2)}
alter vblon dc = {number(v_vblo - v_lo / 2)}
{ac_test("if", 1)}
{ac_point(frequencies.intermediate)}
write cycle_if_{k}.raw v(ifp) v(ifn)
noise v(ifp,ifn) iip lin 1 {number(frequencies.intermediate)} {number(frequencies.intermediate)} 1
write cycle_noise_{k}.raw
{ac_test("if", 0)}
{ac_test("dp", 1)}
{ac_point(frequencies.rf)}
let difference = i(vsensen) - i(vsensep)
write cycle_rf_{k}.raw v(dp) v(dn) difference
{ac_test("dp", 0)}
{ac_test("if", 1)}
{if_products(frequencies)}
write cycle_products_{k}.raw v(ifp) v(ifn)
{ac_test("if", 0)}""")
    return preamble("jarmix model: quad, gate network and IF load at quasi-static points of the LO cycle", setup) \
        + quad_block(v_vblo) + f"""
iqp DP 0 dc {number(i_quad)}
iqn DN 0 dc {number(i_quad)}

* A noise analysis finds no operating point for the current-fed DP nodes unless it is given a start
.nodeset v(DP)={number(v_dp)} v(DN)={number(v_dp)} v(IFP)={number(v_if)} v(IFN)={number(v_if)}

.control
set filetype=ascii
{"".join(steps)}
.endc
.end
"""


def load_noise(setup):
    return preamble("jarmix model: IF load noise against its own impedance", setup) + f"""
xload IFP IFN PD VDD 0 if_load
vdd VDD 0 {{vdd}}
vpd PD 0 dc 0
iip 0 IFP dc 0 ac 1

.control
set filetype=ascii
ac lin 1 1meg 1meg
write load_z.raw v(ifp)
noise v(ifp) iip lin 1 1meg 1meg 1
write load_noise.raw
.endc
.end
"""


# THIRD-ORDER BLOCKS

def input_plane(setup, v_sp, v_dp, v_vg, v_vbn, span=0.04, step=0.002):
    """Input devices and sinks of one side with SP and DP swept over a plane, gate and bias held."""
    return preamble("jarmix model: input device and sink swept over SP and DP, gate and bias held", setup) + f"""
{held_input(v_sp, v_dp, v_vg, v_vbn)}
.control
set filetype=ascii
dc vsp {number(v_sp - span)} {number(v_sp + span)} {number(step)} vdp {number(v_dp - span)} {number(v_dp + span)} {number(step)}
let isp = i(vsp)
let idp = i(vdp)
write input_plane.raw v(sp) v(dp) isp idp
.endc
.end
"""


def third_order_frequencies(frequencies):
    """Products of the two tones f1 = LO + IF and f2 = LO + 3 IF: the third-order ones that reach the IF bin
    at 5 IF (2f2 - f1 directly, 2f1 + f2 through the third LO harmonic), and the second-order ones inside them."""
    f1, f2 = frequencies.rf, frequencies.second_tone
    third = {"im3": 2 * f2 - f1, "lo3": 2 * f1 + f2}
    second = {"difference": f2 - f1, "double_f2": 2 * f2, "double_f1": 2 * f1, "sum": f1 + f2}
    return (f1, f2), third, second


def mixer_network(setup, frequencies=TODAY):
    """Whole mixer at rest: SP and DP driven from the RF port at the two tones, and their response to test
    currents, differential at the third-order frequencies and common-mode at the second-order ones."""
    tones, third, second = third_order_frequencies(frequencies)
    saved = "v(sp) v(sn) v(dp) v(dn) v(vg)"
    steps = ["* RF DRIVE AT THE TONES, 1 V A SIDE",
             "alter @vrfp[acmag] = 1", "alter @vrfn[acmag] = 1"]
    for k, frequency in enumerate(tones):
        steps += [ac_point(frequency), f"write network_drive_{k}.raw {saved}"]
    steps += ["alter @vrfp[acmag] = 0", "alter @vrfn[acmag] = 0"]
    for mode, table, pairs in (("dm", third, {"sp": ("isp", "isn"), "dp": ("idp", "idn")}),
                               ("cm", second, {"sp": ("icsp", "icsn"), "dp": ("icdp", "icdn")})):
        steps.append(f"* {'DIFFERENTIAL' if mode == 'dm' else 'COMMON-MODE'} TEST CURRENTS")
        for node, sources in pairs.items():
            steps += [f"alter @{source}[acmag] = 1" for source in sources]
            for name, frequency in table.items():
                steps += [ac_point(frequency), f"write network_{mode}_{node}_{name}.raw {saved}"]
            steps += [f"alter @{source}[acmag] = 0" for source in sources]
    control = "\n".join(steps)

    probe = probe_top(setup.top.read_text())
    return preamble("jarmix model: SP and DP transfer at the two-tone product frequencies, LO at rest",
                    setup) + probe + SUPPLY + BASEBAND + f"""
{REST_PORTS}
* COMMON-MODE TEST CURRENTS
icsp 0 SP dc 0 ac 0
icsn 0 SN dc 0 ac 0
icdp 0 DP dc 0 ac 0
icdn 0 DN dc 0 ac 0

xdut VDD 0 EN RFP RFN LOP LON IFP IFN {TRIM_ZERO} {' '.join(PROBED)} jarmix_probe

.control
set filetype=ascii
{control}
.endc
.end
"""


def quad_twotone(setup, i_quad, v_dp, v_if, v_vblo, tail, y_other, frequencies=TODAY):
    """Quad with its gate network and IF load, fed at DP and DN by the input stage's current at the two tones
    (amplitude tail a side and tone) and loaded there by the rest of DP (y_other at f1, as R parallel C)."""
    f1, f2 = frequencies.rf, frequencies.second_tone
    omega = 2 * math.pi * f1
    if not (y_other.real > 0 and y_other.imag > 0):
        raise ValueError(f"DP load besides the quad is {y_other * 1e3:.4g} mS, not R parallel C")
    runs = []
    for phase in (0, 180):
        runs += [f"alterparam ph2={phase}", "reset" if phase else "", f"tran 2p {number(SETTLE + WINDOW)} 0 {number(MAX_STEP)}",
                 "linearize", "let vif = v(ifp) - v(ifn)", f"wrdata quad_twotone_p{phase}.txt vif"]
    control = "\n".join(line for line in runs if line)
    return preamble("jarmix model: quad, gate network and IF load fed with two tones at DP", setup) + f"""
xq DP DN LGP LGN IFP IFN 0 quad
xlb LOP LON LGP LGN VBLO 0 lo_bias
vblo VBLO 0 dc {number(v_vblo)}
xload IFP IFN PD VDD 0 if_load
vdd VDD 0 {{vdd}}
vpd PD 0 dc 0
{BASEBAND}
* LO SOURCE
vlop losp 0 sin(0 {number(LO_AMPLITUDE)} {number(frequencies.lo)} 0 0 0)
vlon losn 0 sin(0 {number(-LO_AMPLITUDE)} {number(frequencies.lo)} 0 0 0)
rlop losp LOP 50
rlon losn LON 50

* INPUT STAGE AS A CURRENT, COSINE TONES
.param ph2=0
iqp DP 0 dc {number(i_quad)}
iqn DN 0 dc {number(i_quad)}
i1p DP 0 sin(0 {number(tail)} {number(f1)} 0 0 90)
i2p DP 0 sin(0 {number(tail)} {number(f2)} 0 0 {{90 + ph2}})
i1n DN 0 sin(0 {number(-tail)} {number(f1)} 0 0 90)
i2n DN 0 sin(0 {number(-tail)} {number(f2)} 0 0 {{90 + ph2}})

* REST OF DP
* The resistive part goes through a DC block, so that it takes none of the quad's current
rop DP xop {number(1 / y_other.real)}
cbp xop 0 1n
cop DP 0 {number(y_other.imag / omega)}
ron DN xon {number(1 / y_other.real)}
cbn xon 0 1n
con DN 0 {number(y_other.imag / omega)}

.nodeset v(DP)={number(v_dp)} v(DN)={number(v_dp)} v(IFP)={number(v_if)} v(IFN)={number(v_if)}

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
{control}
.endc
.end
"""


# TRANSISTORS

def mixer_tone(setup, frequencies=TODAY):
    stop = SETTLE + WINDOW
    return preamble("jarmix model: one tone at LO+10 MHz through the whole mixer", setup) + f".include {setup.top}\n" \
        + SUPPLY + BASEBAND + f"""
* RF SOURCE
v1p rfsp 0 sin(0 {number(RF_AMPLITUDE)} {number(frequencies.rf)} 0 0 0)
v1n rfsn 0 sin(0 {number(-RF_AMPLITUDE)} {number(frequencies.rf)} 0 0 0)
rsp rfsp RFP 50
rsn rfsn RFN 50

* LO SOURCE
vlop losp 0 sin(0 {number(LO_AMPLITUDE)} {number(frequencies.lo)} 0 0 0)
vlon losn 0 sin(0 {number(-LO_AMPLITUDE)} {number(frequencies.lo)} 0 0 0)
rlop losp LOP 50
rlon losn LON 50

xdut VDD 0 EN RFP RFN LOP LON IFP IFN {TRIM_ZERO} jarmix

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lgp) v(xdut.lgn)
tran 2p {number(stop)} 0 {number(MAX_STEP)}
linearize
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let vlo = v(xdut.lgp) - v(xdut.lgn)
wrdata tone.txt vif vrf vlo
.endc
.end
"""
