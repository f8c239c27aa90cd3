import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from jarmix.spectrum import RecordError, WindowError, db20, phasor, window_mean, window_samples

CONDITIONS_FILE = Path(__file__).resolve().parent.parent / "bench" / "twotone_conditions.sp"
PARAMETERS = {"flo": "lo", "fif1": "if1", "fif2": "if2", "arf": "rf_amplitude", "alo": "lo_amplitude",
              "settle": "settle", "window": "window"}
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SOURCE_RESISTANCE = 50.0  # a side


# TEST CONDITIONS

class ConditionsError(ValueError):
    pass


@dataclass(frozen=True)
class Conditions:
    lo: float
    if1: float  # tone 1 above the LO
    if2: float  # tone 2 above the LO
    rf_amplitude: float  # a side
    lo_amplitude: float  # a side
    settle: float
    window: float

    @property
    def pin_dbm(self):
        return available_dbm(self.rf_amplitude)


def available_dbm(amplitude):
    """Available power of one tone from the 100 ohm differential source, for its EMF amplitude a side."""
    # Rounded to 0.1 dB because arf is -25 dBm rounded to 0.1 mV, which would otherwise read 0.017 dB low
    return round(10 * math.log10(amplitude ** 2 / (4 * SOURCE_RESISTANCE) / 1e-3), 1)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))(?:e([-+]?\d+))?(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise ConditionsError(f"{text!r} is not a number with an optional scale suffix")
    return float(f"{match[1]}e{int(match[2] or 0) + SCALES[match[3]]}")


def read_conditions(path=CONDITIONS_FILE):
    """The .param lines of the conditions file, each parameter exactly once and every value a positive number."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".param" or len(words) < 2:
            raise ConditionsError(f"{path}:{number}: only .param lines and comments belong here, not {line.strip()!r}")
        for word in words[1:]:
            name, equals, text = word.partition("=")
            name = name.lower()
            if not equals or name not in PARAMETERS:
                raise ConditionsError(f"{path}:{number}: {word!r} sets none of {', '.join(PARAMETERS)}")
            if name in values:
                raise ConditionsError(f"{path}:{number}: {name} is set twice")
            try:
                values[name] = spice_number(text)
            except ConditionsError as error:
                raise ConditionsError(f"{path}:{number}: {name}: {error}") from None
            if not values[name] > 0:
                raise ConditionsError(f"{path}:{number}: {name} is {text}, not positive")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ConditionsError(f"{path}: no {', '.join(missing)}")
    return Conditions(**{PARAMETERS[name]: value for name, value in values.items()})


CONDITIONS = read_conditions()
LO = CONDITIONS.lo
IF1 = CONDITIONS.if1
IF2 = CONDITIONS.if2
IM2 = IF2 - IF1  # f2 - f1, shares its bin with 2f1 - 2LO
IM3 = 2 * IF2 - IF1  # 2f2 - f1, shares its bin with 2f1 + f2 - 3LO
RF_AMPLITUDE = CONDITIONS.rf_amplitude
LO_AMPLITUDE = CONDITIONS.lo_amplitude
SETTLE = CONDITIONS.settle
WINDOW = CONDITIONS.window
PIN_DBM = CONDITIONS.pin_dbm


# TWO-TONE FIGURES


@dataclass
class TwoTone:
    cg_db: float
    iip2_dbm: float
    iip3_dbm: float
    cg_p0_db: float
    cg_p180_db: float
    if10_dbv: float
    if30_dbv: float
    im2_part_dbv: float
    lo2_part_dbv: float
    im3_part_dbv: float
    lo3_part_dbv: float
    offset_p0_mv: float
    offset_p180_mv: float

    def report(self):
        return "\n".join(f"{field.name} = {getattr(self, field.name):.4f}" for field in fields(self))


def record_constant(records, column, what, plural):
    """A value that the deck wrote beside its samples, one positive constant for every record."""
    values = set()
    for record in records:
        samples = record[column]
        if np.ptp(samples) != 0 or not samples[0] > 0:
            raise RecordError(f"{record.source}: the {column} column is not one positive {what}")
        values.add(float(samples[0]))
    if len(values) != 1:
        raise RecordError(f"records at different {plural}: {sorted(values)}")
    return values.pop()


def record_lo(*records):
    return record_constant(records, "lo", "frequency", "LOs")


def record_pin_dbm(*records):
    """Available power of each tone, from the amplitude a side that the deck wrote as arf."""
    return available_dbm(record_constant(records, "arf", "amplitude", "levels"))


def run_bins(record, lo=LO):
    time, vif, vrf = record.time, record["vif"], record["vrf"]
    start = time[-1] - WINDOW
    bins = {frequency: phasor(time, vif, frequency, start, WINDOW) for frequency in (IF1, IF2, IM2, IM3)}
    bins["rf"] = phasor(time, vrf, lo + IF1, start, WINDOW)
    bins["offset"] = window_mean(time, vif, start, WINDOW)

    # Two equal tones have an RMS of one tone's amplitude, so a tone read at the wrong frequency falls far below
    rms = math.sqrt(np.mean(window_samples(time, vrf, start, WINDOW)[1] ** 2))
    if not abs(bins["rf"]) > 0.5 * rms or abs(bins[IF1]) == 0 or abs(bins[IF2]) == 0:
        raise WindowError(f"{record.source}: no tone at {(lo + IF1) / 1e9:.6g} GHz on vrf "
                          f"or no fundamental on vif")
    return bins


def iip2_dbm(fundamental, im2, lo2, pin_dbm=PIN_DBM):
    # |A| + |B| is the worst that any phase of tone 2 could give
    return pin_dbm + db20(fundamental / (abs(im2) + abs(lo2)))


@dataclass
class Parts:
    """Complex parts of the product bins of one two-tone pair, and the fundamental they are read against."""
    im2: complex  # f2 - f1 at 20 MHz, flips with tone 2
    lo2: complex  # 2f1 - 2LO at 20 MHz, does not flip
    im3: complex  # 2f2 - f1 at 50 MHz, does not flip
    lo3: complex  # 2f1 + f2 - 3LO at 50 MHz, flips with tone 2
    fundamental: float  # geometric mean of the 10 and 30 MHz IF amplitudes

    def iip2_dbm(self, pin_dbm=PIN_DBM):
        return iip2_dbm(self.fundamental, self.im2, self.lo2, pin_dbm)

    def iip3_dbm(self, pin_dbm=PIN_DBM):
        return pin_dbm + db20(self.fundamental / (abs(self.im3) + abs(self.lo3))) / 2


def split_bins(record_p0, record_p180, lo=LO):
    """Bins of both runs, and the parts that the 180 degree turn of tone 2 separates."""
    # Both runs must share the time origin, or the phasors of the two runs cannot be combined.
    step = record_p0.time[1] - record_p0.time[0]
    if abs(record_p0.time[0] - record_p180.time[0]) > 1e-3 * step:
        raise RecordError(f"{record_p0.source} and {record_p180.source} start at different times")
    p0, p180 = run_bins(record_p0, lo), run_bins(record_p180, lo)

    if10 = (abs(p0[IF1]) + abs(p180[IF1])) / 2
    if30 = (abs(p0[IF2]) + abs(p180[IF2])) / 2
    parts = Parts(
        im2=complex(p0[IM2] - p180[IM2]) / 2,
        lo2=complex(p0[IM2] + p180[IM2]) / 2,
        im3=complex(p0[IM3] + p180[IM3]) / 2,
        lo3=complex(p0[IM3] - p180[IM3]) / 2,
        fundamental=math.sqrt(if10 * if30),
    )
    if abs(parts.im2) + abs(parts.lo2) == 0 or abs(parts.im3) + abs(parts.lo3) == 0:
        raise WindowError(f"{record_p0.source}: no product at 20 MHz or 50 MHz")
    return p0, p180, parts


def parts(record_p0, record_p180):
    return split_bins(record_p0, record_p180)[2]


def measure(record_p0, record_p180, pin_dbm=PIN_DBM, lo=LO):
    p0, p180, split = split_bins(record_p0, record_p180, lo)
    cg_runs = [db20(abs(run[IF1]) / abs(run["rf"])) for run in (p0, p180)]
    return TwoTone(
        cg_db=float(np.mean(cg_runs)),
        iip2_dbm=split.iip2_dbm(pin_dbm),
        iip3_dbm=split.iip3_dbm(pin_dbm),
        cg_p0_db=cg_runs[0],
        cg_p180_db=cg_runs[1],
        if10_dbv=db20((abs(p0[IF1]) + abs(p180[IF1])) / 2),
        if30_dbv=db20((abs(p0[IF2]) + abs(p180[IF2])) / 2),
        im2_part_dbv=db20(abs(split.im2)),
        lo2_part_dbv=db20(abs(split.lo2)),
        im3_part_dbv=db20(abs(split.im3)),
        lo3_part_dbv=db20(abs(split.lo3)),
        offset_p0_mv=p0["offset"] * 1e3,
        offset_p180_mv=p180["offset"] * 1e3,
    )
