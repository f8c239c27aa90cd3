import math
from dataclasses import dataclass, fields

import numpy as np

from jarmix.spectrum import Record, WindowError, db20, phasor, window_mean

LO = 2.4e9
IF = 50e6
RF = LO + IF
IF_PERIOD = 1 / IF  # 20 ns, 49 periods of RF
FINAL_WINDOW = 100e-9
SLIDE = 1e-9
SETTLE_DB = 0.5
MIN_EN_SWING = 0.1  # V
NODE_TOLERANCE = 0.01  # V


class WakeupError(ValueError):
    pass


@dataclass
class Wakeup:
    wake_ns: float
    final_gain_db: float
    end_gain_db: float
    edge_ns: float

    def report(self):
        return "\n".join(f"{field.name} = {getattr(self, field.name):.4f}" for field in fields(self))


def window_gain_db(record, start, duration):
    time = record.time
    rf = abs(phasor(time, record["vrf"], RF, start, duration))
    if rf == 0:
        raise WindowError(f"{record.source}: no RF at {RF / 1e9:.4g} GHz in the window at {start * 1e9:.4g} ns")
    return db20(abs(phasor(time, record["vif"], IF, start, duration)) / rf)


def window_ends(record, slide=SLIDE):
    time = record.time
    count = math.floor((time[-1] - time[0] - IF_PERIOD) / slide + 1e-6) + 1
    if count < 1:
        raise WindowError(f"{record.source}: shorter than one IF period")
    return time[0] + IF_PERIOD + slide * np.arange(count)


def first_settled(outside):
    # Index of the first window after the last one outside the bound
    indices = np.flatnonzero(outside)
    return indices[-1] + 1 if indices.size else 0


def gain_track(record, slide=SLIDE):
    time = record.time
    ends = window_ends(record, slide)
    if ends[-1] < time[-1] - 1e-3 * slide:
        ends = np.append(ends, time[-1])
    gains = np.array([window_gain_db(record, end - IF_PERIOD, IF_PERIOD) for end in ends])
    return ends, gains


def edge_indices(record, name="ven"):
    # Rows just before EN crosses its mid-swing, rising and falling
    ven = record[name]
    low, high = ven.min(), ven.max()
    if high - low < MIN_EN_SWING:
        raise WakeupError(f"{record.source}: no EN edge ({name} swings {high - low:.3g} V)")
    middle = (low + high) / 2
    above = ven >= middle
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    return middle, rises, falls


def en_edge(record, name="ven"):
    time, ven = record.time, record[name]
    middle, rises, falls = edge_indices(record, name)
    if falls.size:
        raise WakeupError(f"{record.source}: {name} falls at {time[falls[0]] * 1e9:.4g} ns")
    if rises.size != 1:
        raise WakeupError(f"{record.source}: {rises.size} rising EN edges")

    index = rises[0]
    fraction = (middle - ven[index]) / (ven[index + 1] - ven[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(reference, wake, slide=SLIDE):
    # The final gain comes from the reference run, because a slow bias tail in the wake run
    # would shift its own last value and hide that tail.
    end = reference.time[-1]
    final = window_gain_db(reference, end - FINAL_WINDOW, FINAL_WINDOW)

    edge = en_edge(wake)
    ends, gains = gain_track(wake, slide)
    settled = np.abs(gains - final) <= SETTLE_DB
    if not settled[-1]:
        raise WakeupError(f"{wake.source}: gain {gains[-1]:.3f} dB at the record end is more than "
                          f"{SETTLE_DB} dB from the final {final:.3f} dB, wake-up undecided")

    first = first_settled(~settled)
    return Wakeup(
        wake_ns=max(0.0, float(ends[first] - edge)) * 1e9,
        final_gain_db=final,
        end_gain_db=float(gains[-1]),
        edge_ns=float(edge) * 1e9,
    )


# BIAS NODES

@dataclass
class NodeSettling:
    name: str
    settle_ns: float
    final_v: float

    def report(self):
        return f"{self.name}_settle_ns = {self.settle_ns:.4f}\n{self.name}_final_v = {self.final_v:.4f}"


def node_settling(reference, wake, name, edge, tolerance=NODE_TOLERANCE, slide=SLIDE):
    # One IF period is 48 LO and 49 RF periods, so the window mean carries no LO or RF ripple.
    end = reference.time[-1]
    final = window_mean(reference.time, reference[name], end - FINAL_WINDOW, FINAL_WINDOW)

    time, values = wake.time, wake[name]
    ends = window_ends(wake, slide)
    means = np.array([window_mean(time, values, stop - IF_PERIOD, IF_PERIOD) for stop in ends])
    off = np.abs(means - final) > tolerance
    if off[-1]:
        raise WakeupError(f"{wake.source}: {name} ends {means[-1] - final:+.4f} V from its final "
                          f"{final:.4f} V, settling undecided")

    first = first_settled(off)
    return NodeSettling(name, max(0.0, float(ends[first] - edge)) * 1e9, final)


# TOGGLED ENABLE

@dataclass
class Toggle:
    first: Wakeup
    second: Wakeup

    def report(self):
        return "\n".join([
            f"wake_ns = {self.first.wake_ns:.4f}",
            f"wake2_ns = {self.second.wake_ns:.4f}",
            f"wake_change_ns = {self.second.wake_ns - self.first.wake_ns:.4f}",
            f"edge_ns = {self.first.edge_ns:.4f}",
            f"edge2_ns = {self.second.edge_ns:.4f}",
        ])


def part(record, start, stop):
    keep = (record.time >= start) & (record.time <= stop)
    columns = {name: values[keep] for name, values in record.columns.items()}
    return Record(columns, f"{record.source} {start * 1e9:.4g} to {stop * 1e9:.4g} ns", record.axis)


def split_toggle(record, slide=SLIDE):
    # EN rises, falls and rises again. Each wake-up is judged on its own part of the record,
    # the first up to the fall and the second from the fall on.
    _, rises, falls = edge_indices(record)
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise WakeupError(f"{record.source}: EN must rise, fall and rise once each "
                          f"({rises.size} rises, {falls.size} falls)")
    fall = record.time[falls[0] + 1]
    return part(record, record.time[0], fall - 2 * slide), part(record, fall + 2 * slide, record.time[-1]), fall


def toggle(reference, record, slide=SLIDE):
    first, second, _ = split_toggle(record, slide)
    return Toggle(measure(reference, first, slide), measure(reference, second, slide))


# BIAS NODES, FILTERED
# The band is a fifth of the sign-off bench's NODE_TOLERANCE. The toggled bench prints the gm/Id of the
# bias replica, which puts 2 mV near 2 % of a signal-path current.
SETTLE_BAND = 2e-3  # V
SETTLE_HOLD = IF_PERIOD
REST_LEAD = 1e-9  # the rest level is read this far ahead of the edge, clear of the means' half span


def moving_mean(time, values, span):
    # Centred mean from the running integral, so any span and any time step work
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    keep = (time >= time[0] + span / 2) & (time <= time[-1] - span / 2)
    centre = time[keep]
    if centre.size < 2:
        raise WindowError(f"{(time[-1] - time[0]) * 1e9:.4g} ns is too short for a {span * 1e9:.4g} ns mean")
    upper = np.interp(centre + span / 2, time, integral)
    lower = np.interp(centre - span / 2, time, integral)
    return centre, (upper - lower) / span


def node_track(record, name):
    # Centred means over one LO and then one RF period null every harmonic of both, and they add
    # no delay, where the sign-off bench's trailing IF-period window reads up to 20 ns late.
    time, values = moving_mean(record.time, record[name], 1 / LO)
    return moving_mean(time, values, 1 / RF)


@dataclass
class NodeSettle:
    name: str
    settle_ns: float  # nan where the node is not held within the band at the record end
    final_v: float
    rest_v: float  # just ahead of the EN edge
    end_v: float

    @property
    def settled(self):
        return not math.isnan(self.settle_ns)

    def report(self, suffix=""):
        rest = f"{self.name}_rest{suffix}_v = {self.rest_v:.4f}"
        if self.settled:
            return f"{self.name}_settle{suffix}_ns = {self.settle_ns:.4f}\n{rest}"
        return f"{self.name}_end_offset{suffix}_mv = {(self.end_v - self.final_v) * 1e3:.4f}\n{rest}"


def final_level(reference, name):
    end = reference.time[-1]
    return window_mean(reference.time, reference[name], end - FINAL_WINDOW, FINAL_WINDOW)


def node_levels(reference, record, name, edge, band=SETTLE_BAND, hold=SETTLE_HOLD):
    final = final_level(reference, name)
    time, values = node_track(record, name)
    if not (time[0] <= edge - REST_LEAD and edge <= time[-1]):
        raise WakeupError(f"{record.source}: {name} is filtered from {time[0] * 1e9:.4g} to "
                          f"{time[-1] * 1e9:.4g} ns, which leaves out the edge at {edge * 1e9:.4g} ns")

    off = np.abs(values - final) > band
    first = first_settled(off)
    held = not off[-1] and time[-1] - time[first] >= hold
    settle = max(0.0, float(time[first] - edge)) * 1e9 if held else math.nan
    return NodeSettle(name, settle, final, float(np.interp(edge - REST_LEAD, time, values)), float(values[-1]))


def node_settle(reference, record, name, edge, band=SETTLE_BAND, hold=SETTLE_HOLD):
    node = node_levels(reference, record, name, edge, band, hold)
    if not node.settled:
        raise WakeupError(f"{record.source}: {name} ends {node.end_v - node.final_v:+.4f} V from its final "
                          f"{node.final_v:.4f} V and is not held within {band * 1e3:.3g} mV for "
                          f"{hold * 1e9:.3g} ns, settling undecided")
    return node


# CHARACTERISATION
# One toggled run against its reference: both wake-ups, and each node's settling after each edge

NODES = ("pd", "ng", "pg", "vg", "vbn", "vba", "vbb", "vbp", "vblo", "lgcm", "spcm", "dpcm", "ifcm")


@dataclass
class Characterisation:
    wakeups: Toggle
    first: list
    second: list
    fall_ns: float

    @staticmethod
    def slowest(nodes):
        # None where no node settled
        settled = [node for node in nodes if node.settled]
        return max(settled, key=lambda node: node.settle_ns) if settled else None

    @staticmethod
    def unsettled(nodes):
        return [node for node in nodes if not node.settled]

    def report(self):
        lines = [self.wakeups.report(), f"final_gain_db = {self.wakeups.first.final_gain_db:.4f}",
                 f"end_gain_db = {self.wakeups.first.end_gain_db:.4f}",
                 f"end_gain2_db = {self.wakeups.second.end_gain_db:.4f}"]
        for node in self.first:
            lines += [node.report(), f"{node.name}_final_v = {node.final_v:.4f}"]
        lines += [node.report("2") for node in self.second]
        for suffix, nodes in (("", self.first), ("2", self.second)):
            slowest = self.slowest(nodes)
            if slowest:
                lines.append(f"slowest_settle{suffix}_ns = {slowest.settle_ns:.4f}")
            lines.append(f"unsettled{suffix}_nodes = {len(self.unsettled(nodes))}")
        return "\n".join(lines)


def characterise(reference, record, nodes=NODES, band=SETTLE_BAND):
    # A node that is not held within the band by the end of its part is recorded as such, with its offset
    wakeups = toggle(reference, record)
    first, second, fall = split_toggle(record)
    return Characterisation(
        wakeups,
        [node_levels(reference, first, name, wakeups.first.edge_ns * 1e-9, band) for name in nodes],
        [node_levels(reference, second, name, wakeups.second.edge_ns * 1e-9, band) for name in nodes],
        fall * 1e9,
    )


def envelope(reference, record, slide=SLIDE):
    # Gain less the reference's final gain against the end of each IF-period window, from each rising edge
    final = window_gain_db(reference, reference.time[-1] - FINAL_WINDOW, FINAL_WINDOW)
    tracks = []
    for piece in split_toggle(record, slide)[:2]:
        ends, gains = gain_track(piece, slide)
        tracks.append((ends - en_edge(piece), gains - final))
    return tracks
