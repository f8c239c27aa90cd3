import csv
import sys

from jarmix.spectrum import RecordError, WindowError
from model import bench, decks, intercept
from model import equations as eq
from model.spice import RawError, SimulationError

# 0.8 to 5 GHz in steps of 0.2 GHz; RF sits 10 MHz above each LO
LO_POINTS = [round(0.8e9 + 0.2e9 * k) for k in range(22)]
FIGURES = ("cg_db", "s11_db", "iip3_dbm", "nf_dsb_db")
RECORD = "band.csv"


def name_of(lo):
    return f"lo{lo / 1e6:.0f}"


def point(setup, folder, temperature, lo):
    plan = decks.Frequencies(lo=lo)
    extraction = bench.extract(setup, folder, temperature, plan)
    bench.check_load_noise(extraction)

    gain = bench.model_gain(extraction)
    _, factor = bench.noise_budget(extraction, gain)
    third = intercept.extract(setup, folder, extraction, plan)
    return {"cg_db": eq.db20(gain.value), "s11_db": intercept.s11_db(extraction),
            "iip3_dbm": intercept.predict(extraction, third).iip3_dbm, "nf_dsb_db": eq.db10(factor)}


def main():
    try:
        setup, folder, temperature = bench.environment()
    except ValueError as error:
        print(f"model_band: {error}", file=sys.stderr)
        return 1

    # A point that fails is written down with its error, and the others still run
    rows, failed = [], []
    for lo in LO_POINTS:
        work = folder / name_of(lo)
        work.mkdir(exist_ok=True)
        row = {"lo_hz": lo, "rf_hz": decks.Frequencies(lo=lo).rf, "error": ""}
        try:
            row |= point(setup, work, temperature, lo)
        except (SimulationError, RawError, RecordError, WindowError, ValueError, OSError) as error:
            row["error"] = str(error).replace("\n", " ")
            failed.append(lo)
            print(f"model_band: LO at {lo / 1e9:.4g} GHz: {error}", file=sys.stderr)
        rows.append(row)
        for figure in FIGURES:
            if figure in row:
                print(f"{figure}_{name_of(lo)} = {row[figure]:.6g}")

    with open(folder / RECORD, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["lo_hz", "rf_hz", *FIGURES, "error"])
        writer.writeheader()
        writer.writerows(rows)
    print(f"cpu_s = {bench.cpu_seconds():.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
