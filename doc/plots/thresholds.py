# Draws doc/plots/thresholds.png, the threshold histogram of the 200-sample run in runs/offset_200.csv
import csv
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TABLE = sys.argv[1] if len(sys.argv) > 1 else "runs/offset_200.csv"
PNG = "doc/plots/thresholds.png"

# Read each sample's threshold by direction
values = {"1": [], "-1": []}
missing = 0
try:
    with open(TABLE) as stream:
        for row in csv.DictReader(line for line in stream if not line.startswith("#")):
            if row["threshold_mv"] == "":
                missing += 1
                continue
            values[row["direction"]].append(float(row["threshold_mv"]))
except (OSError, KeyError, ValueError) as problem:
    sys.exit(f"thresholds: cannot read {TABLE}: {problem}")
if min(len(found) for found in values.values()) < 10:
    sys.exit(f"thresholds: too few samples in {TABLE}")

# Plot both comparators with their mean and 3 sigma
figure, axis = plt.subplots(figsize=(6, 3.4))
bins = [20 + 2.5 * index for index in range(25)]
for direction, colour, name in (("1", "r", "max comparator"), ("-1", "b", "min comparator")):
    found = values[direction]
    mean, sigma = statistics.mean(found), statistics.stdev(found)
    axis.hist(found, bins=bins, color=colour, alpha=0.45,
              label=f"{name}: {len(found)} samples, mean {mean:.1f} mV, sigma {sigma:.2f} mV")
axis.axvline(25, color="k", linestyle=":")
axis.axvline(75, color="k", linestyle=":", label="threshold_spread window, 25 to 75 mV")
axis.set_xlabel("threshold (mV)")
axis.set_ylabel("samples")
title = "offset bench at ss_cold (ss, 1.62 V, 0 C), mismatch, extracted leaves"
if missing:
    title += f", {missing} runs without a figure"
axis.set_title(title, fontsize=9)
axis.legend(fontsize=7)
axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(PNG, dpi=90)
print(f"thresholds: wrote {PNG} from {TABLE}")
