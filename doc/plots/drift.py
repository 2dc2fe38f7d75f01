# Draws doc/plots/drift.png, both bounds over the 1.1 s hold of the hold bench at ff_hot
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LOG = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/begzone/spec/hold/ff_hot/run.log"
PNG = "doc/plots/drift.png"
LINE = re.compile(r"^hold_trace (\S+) (\S+) (\S+)\s*$")

# Read the trace lines
rows = []
try:
    with open(LOG) as stream:
        for line in stream:
            match = LINE.match(line.strip())
            if match:
                rows.append([float(value) for value in match.groups()])
except OSError:
    sys.exit(f"drift: no log at {LOG}; run the hold bench at ff_hot first")
if len(rows) < 10:
    sys.exit(f"drift: too few hold_trace lines in {LOG}")

# Plot each bound's change from the start of the hold
start = rows[0][0]
time = [row[0] - start for row in rows]
figure, axis = plt.subplots(figsize=(6, 3.4))
axis.plot(time, [1000 * (row[1] - rows[0][1]) for row in rows], "r-o", markersize=3,
          label=f"VMAX, held at {rows[0][1]:.2f} V")
axis.plot(time, [1000 * (row[2] - rows[0][2]) for row in rows], "b-o", markersize=3,
          label=f"VMIN, held at {rows[0][2]:.2f} V")
axis.axhspan(-12, 12, color="0.9", zorder=0, label="hold_drift limit, 12 mV")
axis.set_xlabel("time from the start of the hold (s)")
axis.set_ylabel("change of the bound (mV)")
axis.set_title("ff_hot (ff, 1.98 V, 70 C), 15 fps, comparators clocked, no update", fontsize=9)
axis.legend(fontsize=7)
axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(PNG, dpi=90)
print(f"drift: wrote {PNG} from {LOG}")
