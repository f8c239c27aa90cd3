import json
import re
import sys

from model import iip2_decks, mismatch
from model.bench import cpu_seconds, environment
from model.spice import RawError, SimulationError, run_deck

QUERY = re.compile(r"^@n\.xdut\.(xquad\.(\S+)\.nsg13_lv_nmos\[(\w+)\]|xload\.(xrlp|xrln)\.nr1\[r_dc\])\s*=\s*(\S+)",
                   re.IGNORECASE | re.MULTILINE)


def read_draws(log_text, switches):
    values, loads = {}, {}
    for match in QUERY.finditer(log_text):
        if match.group(2):
            values[(match.group(2).lower(), match.group(3).lower())] = float(match.group(5))
        else:
            loads[match.group(4).lower()] = float(match.group(5))
    expected = {(device.name, key) for devices in switches.values() for device in devices
                for key in ("delvto", "factuo", "w", "l")}
    missing = expected - set(values)
    if missing or set(loads) != {"xrlp", "xrln"}:
        raise RawError(f"draws not printed: {sorted(missing)[:4]} of {len(missing)} devices, loads {sorted(loads)}")
    return mismatch.switch_deltas(values, switches) | mismatch.load_deltas(loads["xrlp"], loads["xrln"])


def main():
    try:
        setup, folder, _ = environment()
        switches = mismatch.quad_switches(setup.netlist.read_text())
        devices = [device.name for group in switches.values() for device in group]
        log = run_deck(folder, "draws", iip2_decks.draws(setup, devices))
        deltas = read_draws(log.read_text(), switches)
    except (SimulationError, RawError, ValueError, OSError) as error:
        print(f"model_draws: {error}", file=sys.stderr)
        return 1

    (folder / "draws.json").write_text(json.dumps(deltas, indent=1))
    for name, value in deltas.items():
        unit = "mv" if name.endswith("_vth") else "percent"
        print(f"{name}_{unit} = {value * (1e3 if unit == 'mv' else 1e2):.6g}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
