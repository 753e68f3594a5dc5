#!/usr/bin/env python3
"""plot_startup: V20, V13 and each rail's trip point over time, from one startup run.

    python3 benches/plot_startup.py RUN_FOLDER OUT.png [TITLE]

RUN_FOLDER is a startup run's folder (build/signoff/.../startup/<corner>), holding the
wave0.txt that benches/startup.sp writes (columns time, v20, v13, tap20, refr20, tap13, refr13,
caln, ...). A rail's trip point is the rail voltage at which its divider tap would equal its
comparator's reference replica: V x REFR / TAP (drawn once the tap is above 0.1 V). The plot
marks each rail's target and 3% band, EN's rise (cfg t_en) and calibration's end (CALN rising).
Needs numpy and matplotlib (not used by CI). doc/startup_tt.png is made by this script.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_regulation import read_run  # noqa: E402


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    run, out = argv[1], argv[2]
    title = argv[3] if len(argv) > 3 else os.path.basename(os.path.normpath(run))
    col, cfg = read_run(run, "wave0.txt",
                        ("time", "v20", "v13", "tap20", "refr20", "tap13", "refr13", "caln"))
    t = col["time"] * 1e6
    vl = cfg["vlogic"]
    up = np.nonzero(col["caln"] > vl / 2)[0]
    t_cal = t[up[0]] if len(up) else None
    fig, ax = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    for a, rail, target in ((ax[0], "20", 2.0), (ax[1], "13", 1.3)):
        v, tap, refr = col["v" + rail], col["tap" + rail], col["refr" + rail]
        trip = np.where(tap > 0.1, v * refr / np.maximum(tap, 0.1), np.nan)
        a.plot(t, v, lw=0.6, label=f"V{rail}")
        a.plot(t, trip, lw=0.8, label="trip point")
        a.axhline(target, color="k", lw=0.8)
        a.axhspan(target * 0.97, target * 1.03, color="g", alpha=0.1)
        a.set_ylim(0, target * 1.25)
        a.set_ylabel(f"V{rail} (V)")
        a.legend(loc="lower right", fontsize=8)
        a.axvline(cfg["t_en"] * 1e6, color="gray", lw=0.8, ls="--")
        if t_cal is not None:
            a.axvline(t_cal, color="gray", lw=0.8, ls=":")
        a.grid(True, lw=0.3)
    ax[1].set_xlabel("time (us); dashed: EN rises, dotted: calibration ends")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv)
