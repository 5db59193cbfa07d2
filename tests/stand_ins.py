import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent

# the inner nets that the benches' nodesets name, which every stand-in squarer must hold
NETS = re.findall(r"v\(x1\.(\w+)\)", (ROOT / "benches" / "squarer_nodesets.spice").read_text())


def limit(name, bound):
    rows = tomllib.loads((ROOT / "signoff" / "gauss.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)
