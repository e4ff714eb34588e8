import os
import sys
from pathlib import Path

path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_contributions.txt"
if not path.is_file():
    sys.exit(f"noise_post: {path} is missing")

contributions = []
for line in path.read_text().splitlines():
    name, _, value = line.partition("=")
    name = name.strip()
    if not name.startswith("onoise_") or name == "onoise_spectrum":
        continue
    contributions.append((float(value), name[len("onoise_"):]))
if not contributions:
    sys.exit(f"noise_post: no device contributions in {path}")

# Totals per device only
# A partial term is named as its device's total followed by "_" or a space.
names = {name for _, name in contributions}
devices = [
    (value, name) for value, name in contributions
    if not any(name.startswith(other) and name[len(other)] in "_ " for other in names if len(other) < len(name))
]
for value, name in sorted(devices, reverse=True)[:12]:
    print(f"# contributor {name}: {value * 1e9:.2f} nV/rtHz at the output")
