#!/usr/bin/env python3
"""measure: the figures of JESCAP's transient benches, from the waveforms a deck wrote.

A deck writes two files into its run folder: wave.txt (ngspice `wrdata` with wr_singlescale and
wr_vecnames: a header of vector names, then one row a time point) and cfg.txt (lines
`key = number`: the bench's targets and windows). signoff runs this script after each run as the
bench's `post` command, with SIGNOFF_DIR set to that folder:

    python3 benches/measure.py BENCH [RUN_FOLDER]

It prints `name = value` lines in the units the rows name. A rail's mean is its average over
each switching cycle of its own cell (between rising edges of that cell's CKA), and over
windows of at most 1 us while the cell is stopped (no edge for more than 1 us). Anything missing
or unreadable raises an error and exits non-zero, so that the run is void, never a pass.
"""
import bisect
import math
import os
import sys

STOP_WINDOW = 1e-6  # s: a cell with no edge for longer than this is stopped (specification)


class MeasureError(Exception):
    """A figure that cannot be measured: a missing file, column or event."""


class PartlyVoid(MeasureError):
    """Some of a bench's figures stand (self.figures) and one is void (the message): the
    figures are printed, the void one is not, so its row has no figure."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# ---------------------------------------------------------------- reading
def read_table(path):
    """Columns of a wrdata file as {name: [floats]}; the first line names the columns."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no header starting with 'time'")
        cols = [[] for _ in header]
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} fields, expected {len(header)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()}")
            if any(math.isnan(v) or math.isinf(v) for v in vals):
                raise MeasureError(f"{path}:{n}: nan or inf")
            for c, v in zip(cols, vals):
                c.append(v)
    if len(cols[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    t = cols[0]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time is not increasing")
    return {name.lower(): c for name, c in zip(header, cols)}


def read_cfg(path):
    """`key = number` lines as {key: float}."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    cfg = {}
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            line = line.strip()
            if not line:
                continue
            key, sep, val = line.partition("=")
            if not sep:
                raise MeasureError(f"{path}:{n}: not 'key = value': {line}")
            try:
                cfg[key.strip()] = float(val)
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line}")
    return cfg


def column(table, name):
    if name.lower() not in table:
        raise MeasureError(f"no column {name} (have {', '.join(sorted(table))})")
    return table[name.lower()]


# ---------------------------------------------------------------- waveform arithmetic
def interp(t, v, x):
    """v at time x, linear between points (x must lie inside t)."""
    if x < t[0] or x > t[-1]:
        raise MeasureError(f"time {x:g} outside the waveform [{t[0]:g}, {t[-1]:g}]")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def integral(t, v, a, b):
    """Integral of the piecewise-linear v over [a, b] (trapezoids, exact for the data)."""
    if b <= a:
        raise MeasureError(f"empty interval [{a:g}, {b:g}]")
    pts = [(a, interp(t, v, a))]
    pts += [(ti, vi) for ti, vi in zip(t, v) if a < ti < b]
    pts.append((b, interp(t, v, b)))
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(pts, pts[1:]))


def mean(t, v, a, b):
    return integral(t, v, a, b) / (b - a)


def rising_edges(t, v, threshold):
    """Times where v rises through threshold, interpolated between points."""
    edges = []
    for i in range(1, len(t)):
        if v[i - 1] < threshold <= v[i]:
            edges.append(t[i - 1] + (threshold - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return edges


def _split(a, b, longest):
    """[a, b] as equal windows of at most `longest`; the last ends at b exactly (a + n step can
    round past b, and past the waveform's last point when b is the end of the run)."""
    n = max(1, math.ceil((b - a) / longest - 1e-9))
    step = (b - a) / n
    return [(a + k * step, b if k == n - 1 else a + (k + 1) * step) for k in range(n)]


def cycle_windows(edges, t0, t1, stop=STOP_WINDOW):
    """Averaging windows inside [t0, t1]: each switching cycle (edge to next edge); a stretch
    with no edge for longer than `stop` (a stopped cell, also before the first or after the
    last edge) is cut into equal windows of at most `stop`. Partial cycles at the ends are
    left out."""
    inside = [e for e in edges if t0 <= e <= t1]
    marks = [t0] + inside + [t1]
    wins = []
    for k, (a, b) in enumerate(zip(marks, marks[1:])):
        first, last = k == 0, k == len(marks) - 2
        if b - a > stop:
            wins += _split(a, b, stop)
        elif not first and not last:
            wins.append((a, b))
    if not wins:
        raise MeasureError(f"no whole cycle or stopped window in [{t0:g}, {t1:g}]")
    return wins


def cycle_means(t, v, wins):
    return [(a, b, mean(t, v, a, b)) for a, b in wins]


def worst_error_pct(means, target):
    """Largest |cycle mean - target| as a percentage of target."""
    if not means:
        raise MeasureError("no cycle means")
    return max(abs(m - target) for _, _, m in means) / target * 100.0


def settle_time(means, target, tol_pct, since):
    """Time from `since` until every later cycle mean lies within tol_pct of target:
    the end of the last window outside the band, less `since` (0 if none was outside).
    None if the last window is still outside (not settled)."""
    if not means:
        raise MeasureError("no cycle means")
    outside = [b for a, b, m in means if abs(m - target) > tol_pct / 100.0 * target]
    if not outside:
        return 0.0
    if outside[-1] >= means[-1][1]:
        return None
    return outside[-1] - since


def peak_to_peak(t, v, a, b):
    vals = [interp(t, v, a), interp(t, v, b)] + [vi for ti, vi in zip(t, v) if a < ti < b]
    return max(vals) - min(vals)


def extreme(t, v, a, b, worst):
    vals = [interp(t, v, a), interp(t, v, b)] + [vi for ti, vi in zip(t, v) if a < ti < b]
    return worst(vals)


# ---------------------------------------------------------------- the benches
RAILS = (("v20", "cka20"), ("v13", "cka13"))


def rail_means(tab, cfg, rail, clock, t0, t1):
    t = column(tab, "time")
    edges = rising_edges(t, column(tab, clock), cfg["vlogic"] / 2)
    return cycle_means(t, column(tab, rail), cycle_windows(edges, t0, t1))


def stored_energy(tab, cfg, t):
    """Energy held at time t by every capacitor the deck names: cfg keys `c_<column> = F`,
    each the capacitance on (or across) that column's voltage, 1/2 C V^2 summed."""
    caps = {k[2:]: v for k, v in cfg.items() if k.startswith("c_")}
    if not caps:
        raise MeasureError("cfg.txt names no storage capacitor (c_<column> = farads)")
    tt = column(tab, "time")
    return sum(0.5 * c * interp(tt, column(tab, name), t) ** 2 for name, c in caps.items())


def efficiency_pct(tab, cfg, t0, t1):
    """Output power over input power, over whole cycles of the down cell (cka13) inside
    [t0, t1]: VIN and VDDL at the pins (sources' currents are negative when they deliver, as
    ngspice counts them) plus the controller's named energy per clock (cfg e_ctrl_pj at
    f_clk_mhz), less the change of the energy stored in the capacitors the deck names
    (cfg c_<column>): what the rails, decoupling and flying capacitors took up or gave back
    over the window is neither output nor loss."""
    t = column(tab, "time")
    edges = [e for e in rising_edges(t, column(tab, "cka13"), cfg["vlogic"] / 2) if t0 <= e <= t1]
    if len(edges) < 2:
        raise MeasureError(f"no whole down-cell cycle in [{t0:g}, {t1:g}] for the efficiency")
    a, b = edges[0], edges[-1]

    def power(vname, iname, sign):
        v, i = column(tab, vname), column(tab, iname)
        return mean(t, [sign * x * y for x, y in zip(v, i)], a, b)

    p_out = power("v20", "il20", 1) + power("v13", "il13", 1)
    p_in = power("vinp", "ivin", -1) + power("vddlp", "ivddl", -1)
    p_in += cfg["e_ctrl_pj"] * 1e-12 * cfg["f_clk_mhz"] * 1e6
    p_in -= (stored_energy(tab, cfg, b) - stored_energy(tab, cfg, a)) / (b - a)
    if p_in <= 0 or p_out <= 0:
        raise MeasureError(f"power in {p_in:g} W, out {p_out:g} W: a sign or a column is wrong")
    return 100.0 * p_out / p_in


PAUSE = 0.2e-6   # s: a gap between power edges longer than this ends a burst (a refresh)
MIN_CYCLES = 8   # a running cell's rail is judged over at least this many of its cycles
HOLD_STEPS = 2   # a running cell's code has held while its highest and lowest differ by at most this
HOLD_GRID = 5e-9  # s: the times at which the hold is tested


CODE_SETTLE = 2e-9  # s: a code value held for less than this is its decode passing between two codes


def code_steps(t, code, name):
    """A DCO code or slice-count column as its steps [(time, value)]: whole, non-negative
    numbers (else the decode is wrong), with the values held for less than CODE_SETTLE
    dropped (while the bits change, the decode passes through other values for a few time
    points)."""
    for c in code:
        if c < 0 or c != int(c):
            raise MeasureError(f"{name}: {c:g} is not a DCO code or slice count")
    steps = []
    for x, c in zip(t, code):
        if not steps or c != steps[-1][1]:
            steps.append((x, c))
    kept = [steps[0]]
    for k, (x, c) in enumerate(steps[1:], start=1):
        end = steps[k + 1][0] if k + 1 < len(steps) else t[-1]
        if end - x >= CODE_SETTLE or k + 1 == len(steps):
            if c != kept[-1][1]:
                kept.append((x, c))
    return kept


def code_range(steps, a, b):
    """Lowest and highest code over [a, b], from code_steps (the value held at a counts)."""
    times = [x for x, _ in steps]
    i = max(0, bisect.bisect_right(times, a) - 1)
    j = bisect.bisect_right(times, b)
    vals = [c for _, c in steps[i:j]]
    return min(vals), max(vals)


def code_span(steps, a, b):
    """Highest less lowest code over [a, b], from code_steps."""
    low, high = code_range(steps, a, b)
    return high - low


def runs_through(edges, a, b):
    """True if a cell's power edges cover [a, b] with no gap longer than PAUSE (it runs)."""
    inside = [e for e in edges if a <= e <= b]
    if not inside or inside[0] - a > PAUSE or b - inside[-1] > PAUSE:
        return False
    return all(y - x <= PAUSE for x, y in zip(inside, inside[1:]))


def settled_start(tab, cfg):
    """Start of a settled window: the first time, not earlier than cfg t_search + t_hold,
    at which each cell that runs over the t_hold before it has kept its DCO code (columns
    code20, code13) within HOLD_STEPS and its number of active slices (k20, k13) unchanged
    over that time (the loop's push-up adds slices at a steady code, so the code alone can
    hold while the cell is still catching its load). A cell that pauses in that time
    (stopped, or refreshing) is not held to it. None if the loop never held before t1."""
    t = column(tab, "time")
    for key in ("t_hold", "t_search", "t1"):
        if key not in cfg:
            raise MeasureError(f"cfg.txt has no {key}")
    t_hold, t_end = cfg["t_hold"], cfg["t1"]
    cells = []
    for (rail, clock), code, k in zip(RAILS, ("code20", "code13"), ("k20", "k13")):
        cells.append((rising_edges(t, column(tab, clock), cfg["vlogic"] / 2),
                      code_steps(t, column(tab, code), code), code_steps(t, column(tab, k), k)))
    b = cfg["t_search"] + t_hold
    while b <= t_end + 1e-15:
        a = b - t_hold
        if all(not runs_through(edges, a, b)
               or (code_span(code, a, b) <= HOLD_STEPS and code_span(k, a, b) == 0)
               for edges, code, k in cells):
            return b
        b += HOLD_GRID
    return None


def rail_windows(rail, edges, t0, t1):
    """A rail's averaging windows for the settled window [t0, t1], and what they must hold,
    else the run is void:
    - a cell that runs through the window: its whole cycles, at least MIN_CYCLES of them;
    - a cell that pauses in it (refreshing): its cycles and its 1 us windows while stopped,
      with at least one refresh (a burst of edges after a pause) that has, on each side,
      either another refresh inside the window or at least 1 us stopped, so that the rail is
      seen both drained before a refresh and lifted after it;
    - a cell stopped through the window (no edge in it): 1 us windows from its last power
      edge (the stop, where its rail stands highest; from then on it only drains, until its
      comparator restarts the cell at its trip point) to t1, at least 1 us of them."""
    inside = [e for e in edges if t0 <= e <= t1]
    if not inside:
        before = [e for e in edges if e < t0]
        start = before[-1] if before else t0
        if t1 - start < STOP_WINDOW * (1 - 1e-9):
            raise MeasureError(f"{rail}: its cell is stopped through the window but only "
                               f"{(t1 - start) * 1e6:.3f} us pass from its last edge to the end, "
                               f"less than one {STOP_WINDOW * 1e6:g} us window")
        return _split(start, t1, STOP_WINDOW)
    wins = cycle_windows(edges, t0, t1)
    if runs_through(edges, t0, t1):
        if len(wins) < MIN_CYCLES:
            raise MeasureError(f"{rail}: {len(wins)} cycles in the window "
                               f"[{t0 * 1e6:.3f}, {t1 * 1e6:.3f}] us, fewer than {MIN_CYCLES}")
        return wins
    groups = []   # [first edge, last edge] of each burst inside the window
    for e in inside:
        if groups and e - groups[-1][1] <= PAUSE:
            groups[-1][1] = e
        else:
            groups.append([e, e])
    for k, (s, r) in enumerate(groups):
        before = [x for x in edges if x < s]
        if before and s - before[-1] <= PAUSE:
            continue  # the window starts inside this burst: not a refresh of it
        after = [x for x in edges if x > r]
        if after and after[0] - r <= PAUSE:
            continue  # the burst runs on past the window's end
        left = k > 0 or s - t0 >= STOP_WINDOW
        right = k < len(groups) - 1 or t1 - r >= STOP_WINDOW
        if left and right:
            return wins
    raise MeasureError(f"{rail}: its cell pauses in the window [{t0 * 1e6:.3f}, {t1 * 1e6:.3f}] us "
                       f"but no refresh in it has another refresh or {STOP_WINDOW * 1e6:g} us "
                       f"stopped on each side ({len(groups)} bursts)")


def regulation(tab, cfg):
    """Each rail's worst cycle mean and ripple over the window [t0, t1]; the efficiency where
    both rails carry a load (cfg i20, i13 > 0). The window ends at cfg t1 (the run's end).
    It begins once the DCO codes have held (settled_start, from cfg t_search, t_hold), and a
    loop whose codes never held in the run is void; or, where the deck names the window's
    start (cfg t0), at t0 whatever the codes do: then held_us says when the codes first held
    (no line if they never did) and codeNN_min / codeNN_max how far they moved in the window,
    so that a window read while the loop still walks is seen as such."""
    held = settled_start(tab, cfg)
    t1 = cfg["t1"]
    if "t0" in cfg:
        t0 = cfg["t0"]
        if not 0 <= t0 < t1:
            raise MeasureError(f"the window [{t0:g}, {t1:g}] s is empty")
    elif held is None:
        raise MeasureError(f"not settled: a running cell's DCO code did not hold within "
                           f"{HOLD_STEPS} steps for {cfg['t_hold'] * 1e6:g} us between "
                           f"{cfg['t_search'] * 1e6:g} us and the run's end at {t1 * 1e6:g} us")
    else:
        t0 = held
    t = column(tab, "time")
    out = {"window_start_us": t0 * 1e6, "window_us": (t1 - t0) * 1e6}
    if held is not None:
        out["held_us"] = held * 1e6
    errs = []
    for (rail, clock), target in zip(RAILS, (cfg["v20_target"], cfg["v13_target"])):
        edges = rising_edges(t, column(tab, clock), cfg["vlogic"] / 2)
        means = cycle_means(t, column(tab, rail), rail_windows(rail, edges, t0, t1))
        err = worst_error_pct(means, target)
        errs.append(err)
        out[f"{rail}_mean_err_pct"] = err
        out[f"{rail}_ripple_mv"] = 1e3 * peak_to_peak(column(tab, "time"), column(tab, rail), t0, t1)
        out[f"{rail}_cycles"] = len(means)
    out["mean_err_pct"] = max(errs)
    if cfg["i20"] > 0 and cfg["i13"] > 0:
        out["efficiency_pct"] = efficiency_pct(tab, cfg, t0, t1)
    for name in ("code20", "code13"):
        steps = code_steps(t, column(tab, name), name)
        out[f"{name}_min"], out[f"{name}_max"] = code_range(steps, t0, t1)
    return out


def startup(tabs, cfg):
    """The lowest V(CB) of every slice (columns cb_*) and the least margin of a pmos switch's
    drain below its n-well (columns cbw_*, each a node less its well: well_margin_mv is minus
    their highest value), over every run (no load, full load); then the worst settling time of
    the runs. The junction figures come first and stand whatever the settling check finds: a
    run whose rail is still outside 3% at its end raises PartlyVoid with them, and no
    settle_us."""
    out = {}
    # cb_*: V(CB) of each slice; cbw_*: a node less the n-well of the pmos switch on it
    for name, fig, pick, sign in (("cb_", "cb_min_mv", min, 1), ("cbw_", "well_margin_mv", max, -1)):
        vals = []
        for tab in tabs:
            cols = [c for c in tab if c.startswith(name)]
            if not cols:
                raise MeasureError(f"no {name}* columns")
            tt = column(tab, "time")
            vals += [extreme(tt, tab[c], tt[0], tt[-1], pick) for c in cols]
        out[fig] = sign * 1e3 * pick(vals)
    worst = 0.0
    for k, tab in enumerate(tabs):
        t_en, t_end = cfg["t_en"], column(tab, "time")[-1]
        for (rail, clock), target in zip(RAILS, (cfg["v20_target"], cfg["v13_target"])):
            means = rail_means(tab, cfg, rail, clock, t_en, t_end)
            s = settle_time(means, target, 3.0, t_en)
            if s is None:
                raise PartlyVoid(f"run {k}: {rail} is still outside 3% at the end of the run: "
                                 "settle_us void", out)
            worst = max(worst, s)
    out["settle_us"] = worst * 1e6
    return out


def check_settled(tab, cfg, t_event, what):
    """Both rails' cycle means within 3% over the cfg's t_settled before t_event, else the run
    is void: a step must find the loop settled, not still catching its first load. A lightly
    loaded cell may switch less often than once in t_settled: its last whole cycle before
    t_event is then taken as well, wherever it starts, so that every rail has at least one
    cycle mean to judge (none at all still voids the run)."""
    t = column(tab, "time")
    for (rail, clock), target in zip(RAILS, (cfg["v20_target"], cfg["v13_target"])):
        edges = rising_edges(t, column(tab, clock), cfg["vlogic"] / 2)
        start = t_event - cfg["t_settled"]
        before = [e for e in edges if e <= t_event]
        if len(before) >= 2:
            start = min(start, before[-2])
        means = cycle_means(t, column(tab, rail), cycle_windows(edges, start, t_event))
        err = worst_error_pct(means, target)
        if err > 3.0:
            raise MeasureError(f"{rail} not settled before the {what}: a cycle mean "
                               f"{err:.2f}% off in the {cfg['t_settled'] * 1e6:g} us before it")


def loadstep(tab, cfg):
    """The 2.0 V rail's load steps at t_step, once both rails have been settled for t_settled:
    V13's largest excursion from its mean over the t_before before the step, and each rail's
    recovery (time until its cycle means stay within 3%)."""
    t = column(tab, "time")
    ts, t_end = cfg["t_step"], t[-1]
    check_settled(tab, cfg, ts, "load step")
    before = rail_means(tab, cfg, "v13", "cka13", ts - cfg["t_before"], ts)
    m13 = sum((b - a) * m for a, b, m in before) / sum(b - a for a, b, _ in before)
    v13 = column(tab, "v13")
    out = {"v13_excursion_mv": 1e3 * max(abs(extreme(t, v13, ts, t_end, max) - m13),
                                         abs(extreme(t, v13, ts, t_end, min) - m13))}
    for (rail, clock), target in zip(RAILS, (cfg["v20_target"], cfg["v13_target"])):
        s = settle_time(rail_means(tab, cfg, rail, clock, ts, t_end), target, 3.0, ts)
        if s is None:
            raise MeasureError(f"{rail} is still outside 3% at the end of the run")
        out[f"{rail}_recover_us"] = s * 1e6
    return out


def unload(tab, cfg):
    """One rail's load is removed at t_step (cfg unload: 20 or 13), once both rails have been
    settled for t_settled: the later rail's recovery, and the unloaded rail's largest rise
    above its target after the step."""
    t = column(tab, "time")
    ts, t_end = cfg["t_step"], t[-1]
    check_settled(tab, cfg, ts, "unload step")
    rails = {20: ("v20", cfg["v20_target"]), 13: ("v13", cfg["v13_target"])}
    if int(cfg["unload"]) not in rails:
        raise MeasureError(f"unload = {cfg['unload']:g}: neither 20 nor 13")
    worst = 0.0
    for (rail, clock), target in zip(RAILS, (cfg["v20_target"], cfg["v13_target"])):
        s = settle_time(rail_means(tab, cfg, rail, clock, ts, t_end), target, 3.0, ts)
        if s is None:
            raise MeasureError(f"{rail} is still outside 3% at the end of the run")
        worst = max(worst, s)
    rail, target = rails[int(cfg["unload"])]
    rise = extreme(t, column(tab, rail), ts, t_end, max) - target
    return {"recover_us": worst * 1e6, "excursion_mv": 1e3 * max(rise, 0.0)}


def burst_starts(edges):
    """First edge of each burst of power edges (a gap of more than PAUSE ends a burst)."""
    return [e for k, e in enumerate(edges) if k == 0 or e - edges[k - 1] > PAUSE]


def noload(tab, cfg):
    """Mean VIN current over [t0, t1]. Each cell must either run through the window, or
    refresh in it at least once, and the window must be no longer than its refreshes in it
    times the shortest refresh period seen in the run (from one burst's first edge to the
    next): the mean then counts each cell's refresh charge at least as often as it comes, so
    the figure can read high but never low. A window with no refresh of a cell reads its
    leakage alone and voids the run, as does one longer than its refreshes cover."""
    t = column(tab, "time")
    t0, t1 = cfg["t0"], cfg["t1"]
    out = {"iin_ua": -1e6 * mean(t, column(tab, "ivin"), t0, t1)}
    for rail, clock in RAILS:
        edges = rising_edges(t, column(tab, clock), cfg["vlogic"] / 2)
        inside = [e for e in edges if t0 <= e <= t1]
        if runs_through(edges, t0, t1):
            out[f"refreshes{rail[1:]}"] = 1
            continue
        starts = [s for s in burst_starts(edges) if s <= t1]
        n = sum(1 for s in starts if s >= t0)
        periods = [b - a for a, b in zip(starts, starts[1:])]
        if n < 1 or not periods:
            raise MeasureError(f"{rail}: {n} refreshes in [{t0:g}, {t1:g}] and "
                               f"{len(periods)} refresh periods in the run: no refresh to count")
        if t1 - t0 > n * min(periods) * (1 + 1e-9):
            raise MeasureError(f"{rail}: a {1e6 * (t1 - t0):.3f} us window holds {n} refreshes, "
                               f"fewer than its length over the shortest period seen "
                               f"({1e6 * min(periods):.3f} us): the mean could miss one")
        out[f"refreshes{rail[1:]}"] = n
        out[f"period{rail[1:]}_us"] = 1e6 * min(periods)
    return out


def linestep(tab, cfg):
    """Worst cycle mean of both rails over [t0, t1], which holds the input steps; the loop must
    have been settled for t_settled before the first step (t_up)."""
    check_settled(tab, cfg, cfg["t_up"], "input step")
    errs = [worst_error_pct(rail_means(tab, cfg, rail, clock, cfg["t0"], cfg["t1"]), target)
            for (rail, clock), target in zip(RAILS, (cfg["v20_target"], cfg["v13_target"]))]
    return {"mean_err_pct": max(errs)}


def run(bench, folder):
    cfg = read_cfg(os.path.join(folder, "cfg.txt"))
    for key in ("vlogic", "v20_target", "v13_target"):
        if key not in cfg:
            raise MeasureError(f"cfg.txt has no {key}")
    if bench == "startup":
        tabs = [read_table(os.path.join(folder, f"wave{k}.txt")) for k in range(int(cfg["runs"]))]
        return startup(tabs, cfg)
    tab = read_table(os.path.join(folder, "wave.txt"))
    benches = {"regulation": regulation, "lightload": regulation, "loadstep": loadstep,
               "noload": noload, "linestep": linestep, "unload": unload}
    if bench not in benches:
        raise MeasureError(f"unknown bench {bench}")
    return benches[bench](tab, cfg)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: measure.py BENCH [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    void = None
    try:
        figures = run(argv[1], folder)
    except PartlyVoid as e:
        figures, void = e.figures, e
    except (MeasureError, KeyError) as e:
        print(f"measure: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if void:
        # the figures above stand; the void one is not printed, so its row has no figure
        print(f"measure: {void}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
