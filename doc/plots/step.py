# Draws doc/plots/step.png, the frames around each step of the model bench's run, transistors and model together
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/begzone/spec/model/tt"
PNG = "doc/plots/step.png"
LINE = re.compile(r"^frame (\d+) learn ([01]) dim ([01]) vp (\S+) vmax (\S+) vmin (\S+) qmax ([01]) qmin ([01])\s*$")


# Read the frame lines of a log
def frames(path):
    rows = []
    try:
        with open(path) as stream:
            for line in stream:
                match = LINE.match(line.strip())
                if match:
                    rows.append([float(value) for value in match.groups()])
    except OSError:
        sys.exit(f"step: no log at {path}; run the model bench first")
    if not rows:
        sys.exit(f"step: no frame lines in {path}")
    return rows


# Frames around a step, numbered from it, levels taken from V_P before it
def around(rows, direction):
    for index in range(1, len(rows)):
        row, before = rows[index], rows[index - 1]
        if row[1] == 0 and row[2] != before[2] and (row[2] == 1) == (direction == "up"):
            base = before[3]
            window = rows[max(index - 3, 0):index + 13]
            return [[item[0] - row[0], item[3] - base, item[4] - base, item[5] - base, item[6], item[7]]
                    for item in window]
    sys.exit(f"step: no step {direction} in the run")


transistors = frames(f"{RUN}/cell.log")
model = frames(f"{RUN}/model_step.log")

figure, axes = plt.subplots(2, 2, figsize=(8, 4.8), sharex=True,
                            gridspec_kw={"height_ratios": [3, 1]})
for column, direction in enumerate(("up", "down")):
    levels, flags = axes[0][column], axes[1][column]
    for rows, style, name, offset in ((transistors, "-", "transistors", 0.0), (model, "--", "model", 0.15)):
        window = around(rows, direction)
        frame = [row[0] for row in window]
        levels.plot(frame, [1000 * row[1] for row in window], "k" + style, label=f"V_P, {name}")
        levels.plot(frame, [1000 * row[2] for row in window], "r" + style, label=f"VMAX, {name}")
        levels.plot(frame, [1000 * row[3] for row in window], "b" + style, label=f"VMIN, {name}")
        flags.plot([value + offset for value in frame], [row[4] + 2.2 for row in window], "r.", markersize=5)
        flags.plot([value + offset for value in frame], [row[5] for row in window], "b.", markersize=5)
    levels.set_title(f"step {direction}", fontsize=9)
    levels.grid(alpha=0.3)
    flags.set_yticks([0, 1, 2.2, 3.2])
    flags.set_yticklabels(["Q_MIN 0", "1", "Q_MAX 0", "1"], fontsize=7)
    flags.set_xlabel("frame from the step")
    flags.grid(alpha=0.3)
axes[0][0].set_ylabel("level less V_P before the step (mV)")
axes[0][0].legend(fontsize=7)
figure.suptitle("300 mV steps at 30 fps, n_H = 1, n_C = 16; model dots set right of the transistors' dots", fontsize=9)
figure.tight_layout()
figure.savefig(PNG, dpi=90)
print(f"step: wrote {PNG} from {RUN}")
