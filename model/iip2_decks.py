import math
import re

from jarmix.twotone import IF1, IF2, LO, LO_AMPLITUDE, RF_AMPLITUDE, SETTLE, WINDOW
from model.decks import BASEBAND, SUPPLY, TRIM_ZERO, number, preamble

TONE1 = LO + IF1
TONE2 = LO + IF2
LOW = TONE2 - TONE1  # f2 - f1
HIGH = 2 * TONE1  # 2f1, brought to 20 MHz by twice the LO
STOP = SETTLE + WINDOW


def sine_phase(phasor_angle_deg):
    """SIN source phase for a current A cos(wt + phi): ngspice's SIN starts as a sine."""
    return phasor_angle_deg + 90.0


def top_body(top_text):
    match = re.search(r"^\.subckt\s+jarmix\s+([^\n]*)\n(.*?)^\.ends\b", top_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("no .subckt jarmix ... .ends in the top")
    return match.group(1).split(), match.group(2)


def replace_instance(body, name, new_line):
    new, count = re.subn(rf"^{name}\b[^\n]*$", new_line, body, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise ValueError(f"the top has {count} instances named {name}")
    return new


# INPUT STAGE WITH DP HELD

def input_block(setup, v_dp):
    """The top with the quad moved to its own held nodes and DP and DN held at their operating point.

    The current in each DP hold is the input stage's Norton current into the quad: the input pair less the bleed
    and the injector, with the DC block, the bias and the wire loads as in the top. inj = 0 hands the aux pair VSS in
    place of SP and SN, which keeps its DC, as the IM2 block bench does. The instances keep the top's order.
    """
    ports, body = top_body(setup.top.read_text())
    body = replace_instance(body, "xinj", "xinj AP AN DP DN VBA VBB VBP VDD VSS im2_injector")
    body = replace_instance(body, "xquad", "xquad DPQ DNQ LGP LGN IFP IFN VSS quad")
    top = f".subckt jarmix_held {' '.join(ports)} SP SN AP AN DP DN DPQ DNQ\n{body}.ends jarmix_held\n"
    return preamble("jarmix model: input stage into held drains, with and without the injected AC", setup) \
        + top + SUPPLY + BASEBAND + f"""
.param ph2=0 inj=1 arf={number(RF_AMPLITUDE)}

* RF SOURCE
v1p s1p 0 sin(0 {{arf}} {number(TONE1)} 0 0 0)
v2p rfsp s1p sin(0 {{arf}} {number(TONE2)} 0 0 {{ph2}})
rsp rfsp RFP 50
v1n s1n 0 sin(0 {{-arf}} {number(TONE1)} 0 0 0)
v2n rfsn s1n sin(0 {{-arf}} {number(TONE2)} 0 0 {{ph2}})
rsn rfsn RFN 50

* LO PORT AT REST, QUAD AT THE CROSSING
rlop LOP 0 50
rlon LON 0 50

* AUX PAIR INPUT
* These switches are ideal on purpose: a subcircuit under .if would draw other mismatch after reset.
rsap SP AP {{inj ? 1m : 1e12}}
rsan SN AN {{inj ? 1m : 1e12}}
rgap AP 0 {{inj ? 1e12 : 1m}}
rgan AN 0 {{inj ? 1e12 : 1m}}

* DRAIN HOLDS
vhp DP 0 dc {number(v_dp)} ac 0
vhn DN 0 dc {number(v_dp)} ac 0
vqp DPQ 0 dc {number(v_dp)}
vqn DNQ 0 dc {number(v_dp)}

xdut VDD 0 EN RFP RFN LOP LON IFP IFN {TRIM_ZERO} SP SN AP AN DP DN DPQ DNQ jarmix_held

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
let i_dc = -(i(vhp) + i(vhn)) / 2
write held_op.raw i_dc

* ADMITTANCE AT DP WITHOUT THE QUAD, DIFFERENTIAL AND COMMON MODE
alter @vhp[acmag] = 1
alter @vhn[acmag] = 1
alter @vhn[acphase] = 180
ac lin 1 {number(TONE1)} {number(TONE1)}
let y = -(i(vhp) - i(vhn)) / 2
write held_y_dm_tone.raw y
ac lin 1 {number(HIGH)} {number(HIGH)}
let y = -(i(vhp) - i(vhn)) / 2
write held_y_dm_high.raw y
alter @vhn[acphase] = 0
ac lin 1 {number(LOW)} {number(LOW)}
let y = -(i(vhp) + i(vhn)) / 2
write held_y_cm_low.raw y
ac lin 1 {number(HIGH)} {number(HIGH)}
let y = -(i(vhp) + i(vhn)) / 2
write held_y_cm_high.raw y
alter @vhp[acmag] = 0
alter @vhn[acmag] = 0

* NORTON CURRENTS, WITH AND WITHOUT THE INJECTED AC
save i(vhp) i(vhn)
tran 2p {number(STOP)} 0 5p
linearize
let ip = -i(vhp)
let in = -i(vhn)
wrdata held_inj.txt ip in
alterparam inj=0
reset
tran 2p {number(STOP)} 0 5p
linearize
let ip = -i(vhp)
let in = -i(vhn)
wrdata held_plain.txt ip in
.endc
.end
"""


# QUAD DRIVEN BY THE NORTON CURRENTS

def norton_sources(currents):
    """Current sinks at DP and DN: the DC, the two tones differential, f2 - f1 and 2f1 common mode.

    currents maps 'dc' to a float and 'tone1', 'tone2', 'low_plain', 'low_injected', 'high_plain',
    'high_injected' to complex phasors a side (DP). Tone 2 and f2 - f1 turn with ph2, 2f1 does not.
    """
    lines = [f"idc_p DP 0 dc {number(currents['dc'])}", f"idc_n DN 0 dc {number(currents['dc'])}"]

    def sine(name, node, frequency, value, sign, turn, scale=""):
        amplitude = abs(value)
        phase = sine_phase(math.degrees(math.atan2(value.imag, value.real))) + (180 if sign < 0 else 0)
        phase_text = f"{{{number(phase)} + ph2}}" if turn else number(phase)
        amplitude_text = f"{{{scale}{number(amplitude)}}}" if scale else number(amplitude)
        return f"{name} {node} 0 sin(0 {amplitude_text} {number(frequency)} 0 0 {phase_text})"

    for label, frequency, turn in (("tone1", TONE1, False), ("tone2", TONE2, True)):
        lines.append(sine(f"i{label}_p", "DP", frequency, currents[label], +1, turn))
        lines.append(sine(f"i{label}_n", "DN", frequency, currents[label], -1, turn))
    for label, frequency, turn in (("low", LOW, True), ("high", HIGH, False)):
        for part, scale in (("plain", ""), ("injected", "inj * ")):
            for node in ("DP", "DN"):
                lines.append(sine(f"i{label}_{part}_{node[1].lower()}", node, frequency, currents[f"{label}_{part}"],
                                  +1, turn, scale))
    return "\n".join(lines)


def quad_block(setup, netlist, currents, network, v_dp, v_vblo):
    """Quad, gate network, IF load and baseband input, fed at DP and DN by the input stage's Norton currents.

    The rest of the DP node is the fitted network of dp_network, returned to a source at the DP operating point so
    that it carries no DC.
    """
    header = f"jarmix model: quad fed by the input stage's Norton currents\n.include {setup.header}\n" \
             f".include {netlist}\n"
    return header + SUPPLY + BASEBAND + f"""
.param ph2=0 inj=1

* QUAD, GATES AND LOAD
xq DP DN LGP LGN IFP IFN 0 quad
xlb LOP LON LGP LGN VBLO 0 lo_bias
xload IFP IFN PD VDD 0 if_load
vpd PD 0 dc 0
vblo VBLO 0 dc {number(v_vblo)}
cwifp IFP 0 20f
cwifn IFN 0 20f

* LO SOURCE
vlop losp 0 sin(0 {number(LO_AMPLITUDE)} {number(LO)} 0 0 0)
vlon losn 0 sin(0 {number(-LO_AMPLITUDE)} {number(LO)} 0 0 0)
rlop losp LOP 50
rlon losn LON 50

* REST OF THE DP NODE
vrest REST 0 dc {number(v_dp)}
rop DP REST {number(1 / network["conductance"])}
ron DN REST {number(1 / network["conductance"])}
cop DP 0 {number(network["capacitance"])}
con DN 0 {number(network["capacitance"])}
rsp DP SERP {number(network["series_resistance"])}
rsn DN SERN {number(network["series_resistance"])}
csp SERP REST {number(network["series_capacitance"])}
csn SERN REST {number(network["series_capacitance"])}

* NORTON CURRENTS
{norton_sources(currents)}

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
op
print @n.xload.xrlp.nr1[r_dc] @n.xload.xrln.nr1[r_dc]
""" + "".join(f"""
alterparam ph2={ph2}
alterparam inj={inj}
reset
tran 2p {number(STOP)} 0 5p
linearize
let vif = v(ifp) - v(ifn)
wrdata quad_{case}_p{ph2}.txt vif
""" for case, inj in (("plain", 0), ("inj", 1)) for ph2 in (0, 180)) + """.endc
.end
"""


# DRAWS OF ONE MISMATCH SAMPLE

def draws(setup, devices):
    """The whole mixer as the sign-off's benches instantiate it, printing each quad device's and load's draws.

    Only the top holds kit devices, in the top's order, so a seed draws what it draws in the two-tone bench.
    """
    queries = [f"@n.xdut.xquad.{name}.nsg13_lv_nmos[{key}]" for name in devices
               for key in ("delvto", "factuo", "w", "l")]
    queries += [f"@n.xdut.xload.{load}.nr1[r_dc]" for load in ("xrlp", "xrln")]
    prints = "\n".join(f"print {query}" for query in queries)
    return preamble("jarmix model: mismatch draws of the quad and the IF loads", setup) \
        + f".include {setup.top}\n" + SUPPLY + BASEBAND + f"""
rsp RFP 0 50
rsn RFN 0 50
rlop LOP 0 50
rlon LON 0 50
xdut VDD 0 EN RFP RFN LOP LON IFP IFN {TRIM_ZERO} jarmix

.control
op
{prints}
.endc
.end
"""
