import os
import runpy
import sys

# The drawn leaves of the core, each by its own script, which writes GDS and, with a second argument, a picture
CELLS = ["cg_pair", "im2_injector", "quad", "rf_dcblock", "lo_bias", "if_load", "if_trim", "bias"]

here = os.path.dirname(os.path.abspath(__file__))
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
pictures = sys.argv[2] if len(sys.argv) > 2 and sys.argv[2] else None
os.makedirs(out, exist_ok=True)

for cell in sys.argv[3:] or CELLS:
    sys.argv = [cell, os.path.join(out, f"{cell}.gds")]
    if pictures:
        sys.argv.append(os.path.join(pictures, f"layout_{cell}.png"))
    runpy.run_path(os.path.join(here, f"{cell}.py"), run_name="__main__")
