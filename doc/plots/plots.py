import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE = (6.4, 3.6)


def figure_of(log, name):
    with open(log) as handle:
        for line in handle:
            found = re.match(r"^\s*%s\s*=\s*(\S+)\s*$" % name, line)
            if found:
                return float(found.group(1))
    raise SystemExit("plots.py: no %s in %s" % (name, log))


# a deck that signoff ran, run again up to the given line, where it writes
# the vectors and stops
def rerun(folder, after, vectors, work, prelude=()):
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise SystemExit("plots.py: no %s" % deck)
    for name in os.listdir(folder):
        if name.endswith(".spice"):
            shutil.copy(os.path.join(folder, name), work)
    with open(deck) as handle:
        lines = handle.read().split("\n")
    index = [i for i, line in enumerate(lines) if re.match(after, line.strip())]
    if not index:
        raise SystemExit("plots.py: no line matching %s in %s" % (after, deck))
    data = os.path.join(work, "data.txt")
    lines[index[0] + 1:index[0] + 1] = list(prelude) + ["wrdata %s %s" % (data, " ".join(vectors)), "quit 0"]
    target = os.path.join(work, "deck.sp")
    with open(target, "w") as handle:
        handle.write("\n".join(lines))
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", target], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=work, OMP_NUM_THREADS="1"))
    if result.returncode != 0 or not os.path.isfile(data):
        raise SystemExit("plots.py: ngspice failed on %s\n%s" % (deck, result.stdout[-2000:]))
    columns = []
    with open(data) as handle:
        for line in handle:
            parts = line.split()
            if parts:
                columns.append([float(value) for value in parts])
    return list(zip(*columns))


def settling(spec, out, work):
    folder = os.path.join(spec, "integrator_step", "ss_hot")
    worst = figure_of(os.path.join(folder, "run.log"), "settling_worst_us")
    settled = figure_of(os.path.join(folder, "run.log"), "settling_ns")
    columns = rerun(folder, r"^tran ", ["v(out)", "v(phi2)"], work)
    time, output, clock = columns[0], columns[1], columns[3]
    start, stop = (worst - 0.03) * 1e-6, (worst + 0.5) * 1e-6
    chosen = [i for i, t in enumerate(time) if start <= t <= stop]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([(time[i] - worst * 1e-6) * 1e9 for i in chosen], [output[i] for i in chosen], label="out")
    axis.plot([(time[i] - worst * 1e-6) * 1e9 for i in chosen], [clock[i] / 3.0 + min(output[i] for i in chosen) - 0.1
                                                                  for i in chosen], label="phi2 (scaled)")
    axis.axvline(settled, linestyle="--", color="grey", label="settled to 0.1%%, %.1f ns" % settled)
    axis.set_xlabel("time from the phi2 edge, ns")
    axis.set_ylabel("V")
    axis.set_title("Worst transfer at ss_hot, extracted integrator")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "settling_ss_hot.png"), dpi=100)


def wake(spec, out, work):
    folder = os.path.join(spec, "integrator_wake", "tt")
    columns = rerun(folder, r"^tran ", ["v(out)", "v(out_on)", "v(pd)"], work)
    time, woken, always, pd = columns[0], columns[1], columns[3], columns[5]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([t * 1e6 for t in time], woken, label="out, woken")
    axis.plot([t * 1e6 for t in time], always, "--", label="out, always on")
    axis.plot([t * 1e6 for t in time], [v / 3.3 + 0.4 for v in pd], label="pd (scaled)")
    axis.set_xlabel("time, us")
    axis.set_ylabel("V")
    axis.set_title("Wake at tt, extracted integrator")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wake_tt.png"), dpi=100)


def loop_gain(spec, out, work):
    folder = os.path.join(spec, "ota_ac", "tt_out_shift_0")
    if not os.path.isdir(folder):
        folder = os.path.join(spec, "ota_ac", "tt_out_shift_0.0")
    columns = rerun(folder, r"^let loop_gain", ["plot_db", "plot_phase"], work,
                    ["let plot_db = db(loop_gain)", "let plot_phase = 180/pi*cph(loop_gain)"])
    frequency, magnitude, phase = columns[0], columns[1], columns[3]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.semilogx(frequency, magnitude)
    upper.set_ylabel("gain, dB")
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.semilogx(frequency, phase)
    lower.set_ylabel("phase, deg")
    lower.set_xlabel("frequency, Hz")
    upper.set_title("OTA loop gain at tt, unity gain with 0.5 pF, extracted")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "loop_gain_tt.png"), dpi=100)


def offset(spec, out):
    logs = glob.glob(os.path.join(spec, "ota_offset", "ff_hot_sample_*", "run.log"))
    if len(logs) < 2:
        raise SystemExit("plots.py: no ota_offset samples at ff_hot under %s" % spec)
    values = [figure_of(log, "offset_mv") for log in logs]
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=20)
    axis.set_xlabel("offset, mV")
    axis.set_ylabel("samples")
    axis.set_title("OTA offset at ff_hot, %d samples: mean %.2f mV, sigma %.2f mV" % (len(values), mean, sigma))
    figure.tight_layout()
    figure.savefig(os.path.join(out, "offset_ff_hot.png"), dpi=100)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = arguments
    os.makedirs(out, exist_ok=True)
    for draw in (settling, wake, loop_gain):
        with tempfile.TemporaryDirectory() as work:
            draw(spec, out, work)
    offset(spec, out)


if __name__ == "__main__":
    main(sys.argv[1:])
