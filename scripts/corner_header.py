"""Print the kit's model section lines for one corner of the locked limits, for the design sweeps."""
import sys
import tomllib
from pathlib import Path

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "mudflat_pa.limits.toml"


def header(name, models=MODELS):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"corner_header: no corner {name!r} in {LIMITS.name}")
    corner = corners[name]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


if __name__ == "__main__":
    import os
    print(header(sys.argv[1], MODELS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])))
