from dataclasses import dataclass

import numpy as np

from jarmix.spectrum import phasor, read_record
from model import decks
from model import equations as eq
from model.spice import RawError, read_raw, run_deck

NODES = ("sp", "dp")
DP = NODES.index("dp")


@dataclass
class ThirdOrder:
    """Block figures for the IIP3, beside the gain extraction of the same point."""
    plan: decks.Frequencies
    currents: eq.NodeCurrents  # input device and sink of one side, as node currents into SP and DP
    drive: tuple  # SP and DP a side for 1 V of EMF a side, at f1 and f2
    z_dm: dict  # differential Z at the third-order frequencies
    z_cm: dict  # common-mode Z at the second-order frequencies
    vg_share_cm: float  # largest VG swing over the SP swing in the common-mode tests
    z_if: np.ndarray  # IF load a side at 1 to 5 times the IF, mean over the cycle
    tail: float  # tone amplitude of the quad run, the input stage's current at -25 dBm
    quad_bins: dict  # IF phasors of the quad run: f1 and f2 of the first run, the two parts of 5 IF


@dataclass
class Intercept:
    iip3_dbm: float  # both parts of the 5 IF bin added in magnitude, as the two-tone bench reads them
    im3_dbm: float  # the 2f2 - f1 part alone
    input_stage_dbm: float  # 2f2 - f1 of the input stage alone
    quad_dbm: float  # 2f2 - f1 of the quad alone
    lo3_dbm: float  # the 2f1 + f2 - 3LO part alone


# BLOCK SIMULATIONS

def side(plot, mode):
    """SP and DP a side, differential or common-mode, and VG."""
    sign = -1 if mode == "dm" else 1
    values = {node: complex(plot[f"v({node})"][0] + sign * plot[f"v({node[0]}n)"][0]) / 2 for node in NODES}
    return values, complex(plot["v(vg)"][0])


def transfer(folder, mode, name):
    """Z a side: SP and DP voltages (rows) for a unit current into SP or DP (columns), and VG over SP."""
    columns, vg_share = [], 0.0
    for node in NODES:
        values, vg = side(read_raw(folder / f"network_{mode}_{node}_{name}.raw"), mode)
        columns.append([values[row] for row in NODES])
        if node == "sp":
            vg_share = abs(vg / values["sp"])
    return np.array(columns).T, vg_share


def quad_record_bins(folder, plan):
    records = [read_record(folder / f"quad_twotone_p{phase}.txt") for phase in (0, 180)]
    start = records[0].time[-1] - decks.WINDOW
    if start < decks.SETTLE * 0.99:
        raise RawError(f"{records[0].source}: the window starts before the settling ends")
    bins = [{n: phasor(record.time, record["vif"], n * plan.intermediate, start, decks.WINDOW) for n in (1, 3, 5)}
            for record in records]
    return {"f1": bins[0][1], "f2": bins[0][3], "im3": (bins[0][5] + bins[1][5]) / 2,
            "lo3": (bins[0][5] - bins[1][5]) / 2}


def extract(setup, folder, x, plan=decks.TODAY):
    rest = read_raw(folder / "rest_op.raw")
    v_vg, v_vbn = (float(rest[f"v({net})"][0]) for net in ("vg", "vbn"))

    # INPUT DEVICE AND SINK OVER THE SP-DP PLANE
    run_deck(folder, "plane", decks.input_plane(setup, x.v_sp, x.v_dp, v_vg, v_vbn))
    plane = read_raw(folder / "input_plane.raw")
    fits = [eq.plane_derivatives(plane["v(sp)"], plane["v(dp)"], plane[name], (x.v_sp, x.v_dp), 0.04)
            for name in ("isp", "idp")]
    currents = eq.NodeCurrents(hessian=np.array([fit[1] for fit in fits]),
                               tensor=np.array([fit[2] for fit in fits]))

    # The plane and the line sweep see one device, so their gm must agree
    gm_plane = fits[DP][0][0]
    if abs(gm_plane / x.device.gm - 1) > 0.02:
        raise ValueError(f"gm of {gm_plane * 1e3:.4g} mS from the plane against "
                         f"{x.device.gm * 1e3:.4g} mS from the line sweep")

    # NETWORK AT REST
    run_deck(folder, "network", decks.mixer_network(setup, plan))
    drive = tuple(np.array(list(side(read_raw(folder / f"network_drive_{k}.raw"), "dm")[0].values()))
                  for k in range(2))
    _, third, second = decks.third_order_frequencies(plan)
    z_dm = {name: transfer(folder, "dm", name)[0] for name in third}
    z_cm, shares = {}, []
    for name in second:
        z_cm[name], share = transfer(folder, "cm", name)
        shares.append(share)

    # IF LOAD AT THE PRODUCT BINS
    z_if = []
    for k in range(decks.CYCLE_PHASES):
        plot = read_raw(folder / f"cycle_products_{k}.raw")
        if not np.allclose(plot.scale.real, plan.intermediate * np.arange(1, 6)):
            raise RawError(f"{plot.source}: frequencies {plot.scale.real}")
        z_if.append((plot["v(ifp)"] - plot["v(ifn)"]) / 2)
    z_if = np.array([eq.cycle_load(column) for column in np.array(z_if).T])

    # QUAD FED WITH THE INPUT STAGE'S CURRENT
    tail = abs(x.y_dp[0] * drive[0][DP]) * decks.RF_AMPLITUDE
    y_other = x.y_dp[0] - x.y_quad[0]
    run_deck(folder, "quad_twotone",
             decks.quad_twotone(setup, x.i_quad, x.v_dp, x.v_if, x.v_vblo, tail, y_other, plan))

    return ThirdOrder(plan=plan, currents=currents, drive=drive, z_dm=z_dm, z_cm=z_cm, vg_share_cm=max(shares),
                      z_if=z_if, tail=tail, quad_bins=quad_record_bins(folder, plan))


# MODEL

def predict(x, third):
    """IIP3 as the two-tone bench reads it, fundamentals at IF and 3 IF against the bin at 5 IF.

    Currents at DP are Norton currents, y_dp times the DP voltage of the network at rest. The quad run gives
    the conversion of such a current to the IF and the quad's own third-order products, for tones of current
    that the run pulls out of DP, hence its negative amplitude.
    """
    drive_1, drive_2 = third.drive
    norton_1, norton_2 = x.y_dp[0] * drive_1[DP], x.y_dp[0] * drive_2[DP]

    # INPUT STAGE
    # 2f2 - f1 from second order at f2 - f1 and 2 f2; 2f1 + f2 from second order at 2 f1 and f1 + f2
    im3 = eq.third_order_response(third.currents, (drive_2, drive_2, np.conj(drive_1)),
                                  {(0, 1): third.z_cm["double_f2"], (0, 2): third.z_cm["difference"],
                                   (1, 2): third.z_cm["difference"]}, third.z_dm["im3"])[DP]
    lo3 = eq.third_order_response(third.currents, (drive_1, drive_1, drive_2),
                                  {(0, 1): third.z_cm["double_f1"], (0, 2): third.z_cm["sum"],
                                   (1, 2): third.z_cm["sum"]}, third.z_dm["lo3"])[DP]

    # QUAD
    tone = -third.tail
    bins = third.quad_bins
    conversion_1, conversion_2 = bins["f1"] / tone, bins["f2"] / tone
    quad_im3 = bins["im3"] / (0.75 * tone ** 3)
    quad_lo3 = bins["lo3"] / (0.75 * tone ** 3)

    # The input stage's 3 RF current reaches the IF through the third LO harmonic of the switching function
    harmonics = eq.switching_harmonics(x.v_lo, x.s_dc, x.lo_amplitude, orders=(1, 3))
    share_rf, share_3rf = x.y_quad[0] / x.y_dp[0], x.y_quad[2] / x.y_dp[2]
    conversion_5 = conversion_1 * third.z_if[4] / third.z_if[0]
    conversion_lo3 = conversion_5 * harmonics[3] / harmonics[1] * share_3rf / share_rf

    fundamental = np.sqrt(abs(conversion_1 * norton_1) * abs(conversion_2 * norton_2))
    parts = {
        "input_stage": 0.75 * conversion_5 * x.y_dp[0] * im3,
        "quad": 0.75 * quad_im3 * norton_2 ** 2 * np.conj(norton_1),
        "lo3": 0.75 * (conversion_lo3 * x.y_dp[2] * lo3 + quad_lo3 * norton_1 ** 2 * norton_2),
    }
    im3_total = parts["input_stage"] + parts["quad"]

    def dbm(product):
        return eq.available_dbm(eq.intercept_amplitude(fundamental, product))

    return Intercept(iip3_dbm=dbm(abs(im3_total) + abs(parts["lo3"])), im3_dbm=dbm(im3_total),
                     input_stage_dbm=dbm(parts["input_stage"]), quad_dbm=dbm(parts["quad"]),
                     lo3_dbm=dbm(parts["lo3"]))


def s11_db(x):
    return eq.db20(eq.reflection(eq.input_impedance(x.z_block[0], x.y_sp[0])))


def figures(x, third, intercept):
    return [
        ("iip3_model_dbm", intercept.iip3_dbm),
        ("iip3_model_im3_dbm", intercept.im3_dbm),
        ("iip3_input_stage_dbm", intercept.input_stage_dbm),
        ("iip3_quad_dbm", intercept.quad_dbm),
        ("iip3_lo3_dbm", intercept.lo3_dbm),
        ("s11_model_db", s11_db(x)),
        ("vg_share_cm", third.vg_share_cm),
    ]
