"""Model header and start-up file for design runs outside signoff, at the corners of the locked limits."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/jarmix.limits.toml"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return [{"res": "typ", "cap": "typ", "hbt": "typ", **c} for c in table["corner"]]


CORNERS = corners()


def header(corner, seed=None):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {models}/cornerMOShv.lib mos_{process}{end}",
        f".lib {models}/cornerRES.lib res_{corner['res']}{end}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}{end}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}{end}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".option seed={seed or 1} method=gear reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")
