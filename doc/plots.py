"""Datasheet plots from the run folders of one signoff run of signoff/solsic.toml.
python doc/plots.py RUN LABEL   (RUN: build/signoff/solsic; LABEL names the run, e.g. its commit)"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
OUT = os.path.dirname(os.path.abspath(__file__))
SWEEP = re.compile(r"^f(\d+)_p(\d+)_a(\d+): step \d+ code -?\d+,-?\d+(?: \(clipped\))?: (\S+) dB$")
AGREE = re.compile(r"^c\d+_(\d+): step (\d+) code (-?\d+),(-?\d+) at \d+ MHz: transistors (\S+) at (\S+) deg, "
                   r"model (\S+) dB (\S+) deg$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(msg):
    print("plots: " + msg, file=sys.stderr)
    sys.exit(1)


def lines(run, bench, corner, log):
    path = os.path.join(run, "spec", bench, corner, log)
    if not os.path.isfile(path):
        fail("missing " + path)
    return [l.strip() for l in open(path, errors="replace")]


def figures(run, bench, corner, log):
    got = {}
    for l in lines(run, bench, corner, log):
        m = FIGURE.match(l)
        if m:
            got[m.group(1)] = float(m.group(2))
    return got


def columns(path, n):
    """wrdata columns: the scale and n values."""
    if not os.path.isfile(path):
        fail("missing " + path)
    x, ys = [], [[] for _ in range(n)]
    for l in open(path):
        s = l.split()
        if not s:
            continue
        if len(s) != 2 * n:
            fail("%s: expected %d columns, got %d" % (path, 2 * n, len(s)))
        x.append(float(s[0]))
        for k in range(n):
            ys[k].append(float(s[2 * k + 1]))
    if len(x) < 5:
        fail(path + ": too few points")
    return x, ys


def label_axes(axes, xlabel="frequency (MHz)"):
    for ax in axes:
        ax.set_xlabel(xlabel, fontsize=8)
        ax.grid(alpha=0.3)


def finish(fig, title, name, size=9):
    fig.suptitle(title, fontsize=size)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=90)


def cancel_sweep(run, label):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for ax, f in zip(axes, (860, 915, 960)):
        cases = {}
        for l in lines(run, "model_sweep", "tt", "command.log"):
            m = SWEEP.match(l)
            if m and int(m.group(1)) == f:
                cases.setdefault(int(m.group(2)), []).append((int(m.group(3)), float(m.group(4))))
        if sorted(cases) != [20, 25, 30, 35] or any(len(v) != 8 for v in cases.values()):
            fail("model_sweep at tt: not the 32 cases of %d MHz" % f)
        for p in sorted(cases):
            pts = sorted(cases[p])
            ax.plot([a for a, _ in pts], [c for _, c in pts], marker="o", ms=3, label="-%d dBm" % p)
        ax.axhline(25, color="k", lw=0.8, ls="--")
        ax.set_title("%d MHz" % f, fontsize=9)
        ax.set_xlabel("interference phase (deg)", fontsize=8)
        ax.set_xticks(range(0, 360, 90))
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("cancellation (dB)", fontsize=8)
    axes[0].legend(fontsize=7, title="dashed: the 25 dB row", title_fontsize=7)
    finish(fig, "Model sweep at tt, the model's own pick (%s)" % label, "cancel_sweep.png")


def lna_band(run, label):
    fig, (g, s) = plt.subplots(1, 2, figsize=(9, 3.2))
    for c in CORNERS:
        d = os.path.join(run, "spec", "lna_ac", c)
        f, (gd, sd) = columns(os.path.join(d, "lna_dis.txt"), 2)
        _, (gf, sf) = columns(os.path.join(d, "lna_full.txt"), 2)
        mhz = [x / 1e6 for x in f]
        line, = g.plot(mhz, gd, label=c)
        g.plot(mhz, gf, color=line.get_color(), ls="--")
        s.plot(mhz, sd, color=line.get_color())
        s.plot(mhz, sf, color=line.get_color(), ls="--")
    g.set_ylabel("LNA gain (dB)", fontsize=8)
    s.set_ylabel("S11 (dB)", fontsize=8)
    label_axes((g, s))
    g.legend(fontsize=7, title="solid: disabled, dashed: full code", title_fontsize=7)
    finish(fig, "LNA gain and input match, lna_ac, extracted vm (%s)" % label, "lna_band.png")


def noise(run, label):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for c in CORNERS:
        got = figures(run, "noise", c, "post.log")
        try:
            nf = [got["nf_lna_%d_db" % f] for f in (860, 915, 960)]
            pen = [got["nf_penalty_%d_db" % f] for f in (860, 915, 960)]
        except KeyError as e:
            fail("noise at %s: no %s" % (c, e))
        line, = ax.plot((860, 915, 960), nf, marker="o", label=c)
        ax.plot((860, 915, 960), [a + b for a, b in zip(nf, pen)], marker="s", ls="--", color=line.get_color())
    ax.set_ylabel("NF (dB)", fontsize=8)
    label_axes((ax,))
    ax.legend(fontsize=7, title="solid: disabled, dashed: enabled", title_fontsize=7)
    finish(fig, "NF at the RX port, noise, extracted vm (%s)" % label, "noise.png", size=8)


def model_agree(run, label):
    fig, (g, p) = plt.subplots(1, 2, figsize=(9, 3.2))
    for c in CORNERS:
        pts = []
        for l in lines(run, "model_agree", c, "command.log"):
            m = AGREE.match(l)
            if m:
                pts.append((int(m.group(2)), float(m.group(7)), float(m.group(8))))
        if len(pts) != 36:
            fail("model_agree at %s: %d cases, expected 36" % (c, len(pts)))
        g.plot(range(36), [a for _, a, _ in pts], marker="o", ms=3, ls="", label=c)
        p.plot(range(36), [b for _, _, b in pts], marker="o", ms=3, ls="")
    g.set_ylabel("gain, model less transistors (dB)", fontsize=8)
    p.set_ylabel("phase, model less transistors (deg)", fontsize=8)
    for ax, lim in ((g, 0.05), (p, 0.3)):
        ax.axhline(lim, color="k", lw=0.8, ls="--")
        ax.axhline(-lim, color="k", lw=0.8, ls="--")
    label_axes((g, p), "hold-out case (12 codes at 860, 915, 960 MHz)")
    g.legend(fontsize=7, title="dashed: the model's target", title_fontsize=7)
    finish(fig, "Model against transistor .ac, model_agree, extracted vm (%s)" % label, "model_agree.png")


def main():
    if len(sys.argv) != 3:
        fail("usage: plots.py RUN LABEL")
    run, label = sys.argv[1], sys.argv[2]
    if not os.path.isdir(os.path.join(run, "spec")):
        fail("no spec folder in " + run)
    cancel_sweep(run, label)
    lna_band(run, label)
    noise(run, label)
    model_agree(run, label)


if __name__ == "__main__":
    main()
