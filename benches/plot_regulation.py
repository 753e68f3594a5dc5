#!/usr/bin/env python3
"""plot_regulation: V20, V13, each cell's active slices and DCO code over time, from one regulation run.

    python3 benches/plot_regulation.py RUN_FOLDER OUT.png [TITLE]

RUN_FOLDER is a regulation run's folder (build/signoff/.../regulation/<corner>_...), holding the
wave.txt that benches/regulation_body.sp writes (columns time, v20, v13, k20, k13, code20,
code13, ...; code20 and code13 are the DCO codes, the number of high thermometer code lines).
The plot marks each rail's target and its 3% band, and the measurement window t0..t1 of cfg.txt.
Needs numpy and matplotlib (not used by CI). doc/regulation_tt.png is made by this script
(`make plots`).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_run(run, wave, need):
    """The columns of a run folder's wave file ({name: array}) and its cfg.txt ({key: value});
    exits naming the first column in `need` that the file lacks."""
    with open(os.path.join(run, wave)) as f:
        names = [n.lower() for n in f.readline().split()]
        data = np.loadtxt(f)
    col = {n: data[:, i] for i, n in enumerate(names)}
    for name in need:
        if name not in col:
            sys.exit(f"{run}/{wave} has no column {name}")
    cfg = {}
    with open(os.path.join(run, "cfg.txt")) as f:
        for line in f:
            k, _, v = line.partition("=")
            cfg[k.strip()] = float(v)
    return col, cfg


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    run, out = argv[1], argv[2]
    title = argv[3] if len(argv) > 3 else os.path.basename(os.path.normpath(run))
    col, cfg = read_run(run, "wave.txt", ("time", "v20", "v13", "k20", "k13", "code20", "code13"))
    t = col["time"] * 1e6
    fig, ax = plt.subplots(4, 1, figsize=(8, 7.5), sharex=True)
    for a, name, target in ((ax[0], "v20", 2.0), (ax[1], "v13", 1.3)):
        a.plot(t, col[name], lw=0.6)
        a.axhline(target, color="k", lw=0.8)
        a.axhspan(target * 0.97, target * 1.03, color="g", alpha=0.1)
        a.set_ylabel(f"{name.upper()} (V)")
    ax[2].step(t, col["k20"], where="post", label="up cell (V20)")
    ax[2].step(t, col["k13"] + 0.05, where="post", label="down cell (V13)")
    ax[2].set_ylabel("active slices")
    ax[2].set_ylim(-0.2, 4.4)
    ax[2].legend(loc="lower right", fontsize=8)
    ax[3].step(t, col["code20"], where="post", label="up cell (V20)")
    ax[3].step(t, col["code13"], where="post", label="down cell (V13)")
    ax[3].set_ylabel("DCO code")
    ax[3].set_ylim(-1, 32)
    ax[3].legend(loc="lower right", fontsize=8)
    ax[3].set_xlabel("time (us)")
    for a in ax:
        a.axvspan(cfg["t0"] * 1e6, cfg["t1"] * 1e6, color="b", alpha=0.05)
        a.grid(True, lw=0.3)
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
