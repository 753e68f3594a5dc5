"""Tests of benches/measure.py: signals with known answers, worst-picks in both orders,
and missing or garbled inputs, which must fail."""
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402

F = 30e6  # switching frequency of the synthetic cells
T = 1 / F


def grid(t_end, n_per_cycle=64):
    n = int(round(t_end / T * n_per_cycle))
    return [k * t_end / n for k in range(n + 1)]


def clock(t, f=F, duty=0.5, phase=0.0):
    """A 0..1.2 V square wave with 1 ps edges approximated on the grid (as a steep level)."""
    return [1.2 if ((x * f + phase) % 1.0) < duty else 0.0 for x in t]


def rail(t, dc, ripple_amp, f=F):
    return [dc + ripple_amp * math.sin(2 * math.pi * f * x) for x in t]


def write_wave(folder, name, cols):
    names = list(cols)
    with open(os.path.join(folder, name), "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in zip(*cols.values()):
            f.write(" " + " ".join(f"{v:.10e}" for v in row) + "\n")


def write_cfg(folder, cfg):
    with open(os.path.join(folder, "cfg.txt"), "w") as f:
        for k, v in cfg.items():
            f.write(f"{k} = {v}\n")


class Edges(unittest.TestCase):
    def test_rising_not_falling(self):
        t = [0, 1, 2, 3, 4, 5, 6]
        v = [0, 0, 1.2, 1.2, 0, 0, 1.2]
        self.assertEqual(m.rising_edges(t, v, 0.6), [1.5, 5.5])

    def test_threshold_interpolation(self):
        self.assertAlmostEqual(m.rising_edges([0, 1], [0, 1.2], 0.3)[0], 0.25)


class Means(unittest.TestCase):
    def test_cycle_mean_of_sine_is_dc(self):
        t = grid(2e-6)
        wins = m.cycle_windows(m.rising_edges(t, clock(t), 0.6), 0.1e-6, 1.9e-6)
        means = m.cycle_means(t, rail(t, 1.3, 0.02), wins)
        self.assertGreater(len(means), 50)
        for _, _, x in means:
            self.assertAlmostEqual(x, 1.3, delta=1e-4)

    def test_error_pct_known(self):
        # 2% high: 1.326 V against 1.3 V; a factor of 2 anywhere would give 1% or 4%
        t = grid(1e-6)
        wins = m.cycle_windows(m.rising_edges(t, clock(t), 0.6), 0.0, 1e-6)
        err = m.worst_error_pct(m.cycle_means(t, rail(t, 1.326, 0.01), wins), 1.3)
        self.assertAlmostEqual(err, 2.0, delta=0.02)

    def test_worst_in_both_orders(self):
        for seq in ([1.30, 1.35, 1.28], [1.28, 1.35, 1.30], [1.35, 1.30, 1.28]):
            means = [(k, k + 1, x) for k, x in enumerate(seq)]
            self.assertAlmostEqual(m.worst_error_pct(means, 1.3), 0.05 / 1.3 * 100, places=9)
        for seq in ([1.30, 1.25, 1.32], [1.32, 1.25, 1.30]):
            means = [(k, k + 1, x) for k, x in enumerate(seq)]
            self.assertAlmostEqual(m.worst_error_pct(means, 1.3), 0.05 / 1.3 * 100, places=9)

    def test_stopped_cell_uses_1us_windows(self):
        t = [k * 1e-8 for k in range(401)]  # 4 us, no edge
        wins = m.cycle_windows([], 0.0, 4e-6)
        self.assertEqual(len(wins), 4)
        v = [1.3 + (0.1 if x > 3e-6 else 0.0) for x in t]
        means = m.cycle_means(t, v, wins)
        self.assertAlmostEqual(means[0][2], 1.3, places=6)
        self.assertGreater(means[3][2], 1.39)

    def test_stopped_windows_end_at_the_run_end(self):
        # 1.13 + 2 x 1.0 us rounds to 3.1300000000000005 us: the last window must end at the
        # waveform's last point (3.13 us), not past it
        a, b = 1.13e-6, 3.13e-6
        wins = m.cycle_windows([], a, b)
        self.assertEqual(len(wins), 2)
        self.assertEqual(wins[-1][1], b)
        t = [a + k * (b - a) / 1000 for k in range(1000)] + [b]
        means = m.cycle_means(t, [1.3] * len(t), wins)
        self.assertAlmostEqual(means[-1][2], 1.3, places=9)

    def test_partial_cycles_at_ends_left_out(self):
        wins = m.cycle_windows([0.15, 0.25, 0.35], 0.1, 0.4, stop=1.0)
        self.assertEqual(wins, [(0.15, 0.25), (0.25, 0.35)])

    def test_ripple(self):
        t = grid(1e-6, 256)
        self.assertAlmostEqual(m.peak_to_peak(t, rail(t, 2.0, 0.03), 0, 1e-6), 0.06, delta=1e-4)


class Settle(unittest.TestCase):
    def means(self, seq):
        return [(k * 1.0, k + 1.0, x) for k, x in enumerate(seq)]

    def test_settle_time(self):
        # outside in windows ending at 2 and 4, then inside: settled at 4, since 0.5 -> 3.5
        s = m.settle_time(self.means([1.0, 1.2, 1.3, 1.5, 1.3, 1.31]), 1.3, 3.0, 0.5)
        self.assertAlmostEqual(s, 3.5)

    def test_settle_order(self):
        a = m.settle_time(self.means([1.5, 1.3, 1.3, 1.3]), 1.3, 3.0, 0.0)
        b = m.settle_time(self.means([1.3, 1.3, 1.5, 1.3]), 1.3, 3.0, 0.0)
        self.assertEqual((a, b), (1.0, 3.0))

    def test_never_outside_is_zero(self):
        self.assertEqual(m.settle_time(self.means([1.3, 1.31]), 1.3, 3.0, 0.0), 0.0)

    def test_not_settled(self):
        self.assertIsNone(m.settle_time(self.means([1.3, 1.5]), 1.3, 3.0, 0.0))


class Benches(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.d = self.dir.name
        self.cfg = {"vlogic": 1.2, "v20_target": 2.0, "v13_target": 1.3,
                    "t0": 0.2e-6, "t1": 1.8e-6, "e_ctrl_pj": 1.0, "f_clk_mhz": 50.0,
                    "t_search": 0.1e-6, "t_hold": 0.1e-6,
                    "c_v20": 450e-12, "c_v13": 450e-12, "i20": 1e-3, "i13": 1e-3}
        # the regulation window found by the settled search: no fixed start t0
        self.cfg_search = {k: v for k, v in self.cfg.items() if k != "t0"}

    def tearDown(self):
        self.dir.cleanup()

    def regulation_wave(self, i_vin=-1.25e-3, t_end=2e-6):
        t = grid(t_end)
        n = len(t)
        return {"time": t, "v20": rail(t, 2.04, 0.02), "v13": rail(t, 1.287, 0.01),
                "cka20": clock(t), "cka13": clock(t, phase=0.3),
                "vinp": [3.3] * n, "ivin": [i_vin] * n, "vddlp": [1.2] * n,
                "ivddl": [-0.1e-3] * n, "il20": [1e-3] * n, "il13": [1e-3] * n,
                "code20": [12.0] * n, "code13": [20.0] * n, "k20": [4.0] * n, "k13": [4.0] * n}

    def test_regulation_known(self):
        write_wave(self.d, "wave.txt", self.regulation_wave())
        write_cfg(self.d, self.cfg)
        out = m.run("regulation", self.d)
        self.assertAlmostEqual(out["v20_mean_err_pct"], 2.0, delta=0.02)
        self.assertAlmostEqual(out["v13_mean_err_pct"], 1.0, delta=0.02)
        self.assertAlmostEqual(out["mean_err_pct"], 2.0, delta=0.02)
        self.assertAlmostEqual(out["v20_ripple_mv"], 40.0, delta=0.5)
        self.assertAlmostEqual(out["v13_ripple_mv"], 20.0, delta=0.5)
        # out: 2.04*1m + 1.287*1m = 3.327 mW; in: 4.125 + 0.12 + 0.05 mW
        self.assertAlmostEqual(out["efficiency_pct"], 100 * 3.327 / 4.295, delta=0.05)

    def test_efficiency_counts_stored_energy(self):
        # V20 charges a 10 nF store from 2.00 to 2.05 V over 2 us while the source pays for it
        # as well as for an 80%-efficient transfer: the stored part is neither output nor
        # loss, so the efficiency must read 80% (91% without the term, 69% with its sign
        # swapped).
        t = grid(2e-6)
        c = 10e-9
        v20 = [2.0 + 0.05 * x / 2e-6 for x in t]
        edges = [e for e in m.rising_edges(t, clock(t, phase=0.3), 0.6) if 0.2e-6 <= e <= 1.8e-6]
        a, b = edges[0], edges[-1]
        p_out = 1e-3 * (2.0 + 0.05 * (a + b) / 2 / 2e-6) + 1.287e-3  # V13: 1.287 V mean
        v20a, v20b = (2.0 + 0.05 * x / 2e-6 for x in (a, b))
        p_store = 0.5 * c * (v20b ** 2 - v20a ** 2) / (b - a)
        wave = self.regulation_wave(i_vin=-(p_out / 0.8 + p_store) / 3.3)
        wave["v20"] = v20
        wave["ivddl"] = [0.0] * len(t)
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg, e_ctrl_pj=0.0, c_v20=c))
        self.assertAlmostEqual(m.run("regulation", self.d)["efficiency_pct"], 80.0, delta=0.05)

    def test_efficiency_needs_stores(self):
        write_wave(self.d, "wave.txt", self.regulation_wave())
        write_cfg(self.d, {k: v for k, v in self.cfg.items() if not k.startswith("c_")})
        with self.assertRaises(m.MeasureError):
            m.run("regulation", self.d)

    def test_regulation_too_few_cycles_is_void(self):
        # codes held from the start; the window (0.2 to 0.4 us) holds 5 whole cycles at 30 MHz,
        # fewer than 8: void
        write_wave(self.d, "wave.txt", self.regulation_wave())
        write_cfg(self.d, dict(self.cfg_search, t_search=0.1e-6, t_hold=0.1e-6, t1=0.4e-6))
        with self.assertRaises(m.MeasureError):
            m.run("regulation", self.d)

    @staticmethod
    def walk(t, start, until, first=24, step_t=40e-9):
        """A code that steps down by one every step_t from `start` until `until`, then holds."""
        return [float(first - int((min(max(x, start), until) - start) / step_t + 1e-6)) for x in t]

    def walk_then_hold(self):
        """Both codes walk down one step every 40 ns from 0.2 us and hold from 0.8 us; V13 is
        5% low until 0.8 us, 1% low after. Written to wave.txt; returns the wave and its time."""
        wave = self.regulation_wave()
        t = wave["time"]
        wave["code20"] = self.walk(t, 0.2e-6, 0.8e-6, first=24)
        wave["code13"] = self.walk(t, 0.2e-6, 0.8e-6, first=31)
        wave["v13"] = [1.3 * (0.95 if x < 0.8e-6 else 0.99) for x in t]
        write_wave(self.d, "wave.txt", wave)
        return wave, t

    def test_window_starts_once_codes_hold(self):
        # both codes walk down one step every 40 ns from 0.2 us and hold from 0.8 us; V13 is
        # 5% low until 0.8 us, 1% low after. The code is within HOLD_STEPS = 2 of its final
        # value from 0.72 us on, so the window must begin t_hold = 0.3 us later (1.02 us), and
        # read 1%, not the 5% of the walk
        wave, t = self.walk_then_hold()
        write_cfg(self.d, dict(self.cfg_search, t_search=0.1e-6, t_hold=0.3e-6, t1=2e-6))
        out = m.run("regulation", self.d)
        self.assertAlmostEqual(out["window_start_us"], 1.02, delta=0.006)
        self.assertAlmostEqual(out["v13_mean_err_pct"], 1.0, delta=0.02)
        self.assertEqual((out["code20_min"], out["code20_max"]), (9.0, 9.0))

    def test_fixed_window_reads_the_walk_and_says_when_the_codes_held(self):
        # the deck names the window's start (t0 = 0.5 us): the window is read from there, walk
        # and all (V13 5% low until 0.8 us), and held_us says the codes held from 1.02 us
        wave, t = self.walk_then_hold()
        write_cfg(self.d, dict(self.cfg, t_search=0.1e-6, t_hold=0.3e-6, t0=0.5e-6, t1=2e-6))
        out = m.run("regulation", self.d)
        self.assertAlmostEqual(out["window_start_us"], 0.5, delta=1e-9)
        self.assertAlmostEqual(out["held_us"], 1.02, delta=0.006)
        self.assertAlmostEqual(out["v13_mean_err_pct"], 5.0, delta=0.05)
        self.assertEqual((out["code13_min"], out["code13_max"]), (16.0, 24.0))
        # a code that walks through the whole run: a figure, no held_us
        wave["code13"] = self.walk(t, 0.2e-6, 2.0e-6, first=60)
        write_wave(self.d, "wave.txt", wave)
        out = m.run("regulation", self.d)
        self.assertNotIn("held_us", out)
        self.assertGreater(out["code13_max"] - out["code13_min"], 30)
        # an empty window fails
        write_cfg(self.d, dict(self.cfg, t_search=0.1e-6, t_hold=0.3e-6, t0=2e-6, t1=2e-6))
        with self.assertRaisesRegex(m.MeasureError, "empty"):
            m.run("regulation", self.d)

    def test_window_tolerates_dither(self):
        # the code dithers by 2 steps (HOLD_STEPS = 2): held from t_search on
        wave = self.regulation_wave()
        t = wave["time"]
        wave["code13"] = [20.0 + (2.0 if int(x / 40e-9) % 2 else 0.0) for x in t]
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg_search, t_search=0.1e-6, t_hold=0.3e-6, t1=2e-6))
        self.assertAlmostEqual(m.run("regulation", self.d)["window_start_us"], 0.4, delta=0.01)
        # by 3 steps it never holds: void
        wave["code13"] = [20.0 + (3.0 if int(x / 40e-9) % 2 else 0.0) for x in t]
        write_wave(self.d, "wave.txt", wave)
        with self.assertRaisesRegex(m.MeasureError, "not settled"):
            m.run("regulation", self.d)

    def test_walking_code_is_void_both_orders(self):
        # one code walks down through the whole run while the other holds: void, whichever
        # cell walks
        for walker in ("code20", "code13"):
            wave = self.regulation_wave()
            wave[walker] = self.walk(wave["time"], 0.0, 2e-6, first=60, step_t=40e-9)
            write_wave(self.d, "wave.txt", wave)
            write_cfg(self.d, dict(self.cfg_search, t_search=0.1e-6, t_hold=0.3e-6, t1=2e-6))
            with self.assertRaisesRegex(m.MeasureError, "not settled"):
                m.run("regulation", self.d)

    def test_paused_cell_code_not_held(self):
        # the up cell is stopped (refreshed at 0.6, 1.1 and 1.6 us) while its code column
        # walks: only running cells must hold, so the window begins at t_search + t_hold
        wave = self.regulation_wave()
        t = wave["time"]
        wave["cka20"] = self.burst_clock(t, (0.6e-6, 1.1e-6, 1.6e-6))
        wave["code20"] = self.walk(t, 0.0, 2e-6, first=60)
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg_search, t_search=0.1e-6, t_hold=0.3e-6, t1=2e-6, i20=0.0))
        out = m.run("regulation", self.d)
        self.assertAlmostEqual(out["window_start_us"], 0.4, delta=0.01)
        self.assertAlmostEqual(out["v20_mean_err_pct"], 2.0, delta=0.02)

    def test_refresh_needs_both_sides(self):
        # a stopped V20 cell in a window from 0.4 us to the run's end. Refreshed once at
        # 1.2 us (2 us run): 0.8 us stopped before the refresh and 0.7 us after, neither a
        # 1 us window nor another refresh: void. Refreshed every 0.5 us: a refresh with
        # refreshes on both sides, a figure. Refreshed once at 1.5 us in a 2.7 us run: 1.1 us
        # stopped before and 1.1 us after, a figure; the same refresh in a 2.5 us run (0.9 us
        # after): void.
        cfg = dict(self.cfg_search, t_search=0.1e-6, t_hold=0.3e-6, i20=0.0)
        for starts, t_end, void in (((1.2e-6,), 2e-6, True),
                                    ((0.5e-6, 1.0e-6, 1.5e-6), 2e-6, False),
                                    ((1.5e-6,), 2.7e-6, False), ((1.5e-6,), 2.5e-6, True)):
            wave = self.regulation_wave(t_end=t_end)
            wave["cka20"] = self.burst_clock(wave["time"], starts)
            write_wave(self.d, "wave.txt", wave)
            write_cfg(self.d, dict(cfg, t1=t_end))
            if void:
                with self.assertRaisesRegex(m.MeasureError, "refresh"):
                    m.run("regulation", self.d)
            else:
                self.assertAlmostEqual(m.run("regulation", self.d)["v20_mean_err_pct"], 2.0,
                                       delta=0.02)

    def test_decode_glitch_is_not_a_step(self):
        # the code holds at 8 but its decode passes through 15 for 1 ns at every step time
        # (bits changing one after another): held from t_search on; the same 15 held for
        # 10 ns is a real excursion of 7 steps and the code never holds
        for width, held in ((1e-9, True), (10e-9, False)):
            wave = self.regulation_wave()
            t = wave["time"]
            wave["code13"] = [15.0 if (x % 40e-9) < width else 8.0 for x in t]
            write_wave(self.d, "wave.txt", wave)
            write_cfg(self.d, dict(self.cfg_search, t_search=0.1e-6, t_hold=0.3e-6, t1=2e-6))
            if held:
                self.assertAlmostEqual(m.run("regulation", self.d)["window_start_us"], 0.4,
                                       delta=0.01)
            else:
                with self.assertRaisesRegex(m.MeasureError, "not settled"):
                    m.run("regulation", self.d)

    def test_stopped_through_window_from_its_stop(self):
        # the up cell runs until 0.3 us and stops; V20 is 3% high until 0.5 us and 1% after.
        # The window begins at 0.4 us (the down cell's code holds from the start); V20's 1 us
        # windows run from its last edge (near 0.29 us) to 2 us, two equal windows of about
        # 0.86 us: the first holds the 3% part, and reads about 1.5%, well above the 1% that
        # the window alone would give. A run ending at 1.2 us leaves 0.9 us after the stop: void.
        wave = self.regulation_wave()
        t = wave["time"]
        wave["cka20"] = [c if x < 0.3e-6 else 0.0 for x, c in zip(t, wave["cka20"])]
        wave["v20"] = [2.0 * (1.03 if x < 0.5e-6 else 1.01) for x in t]
        write_wave(self.d, "wave.txt", wave)
        cfg = dict(self.cfg_search, t_search=0.1e-6, t_hold=0.3e-6, t1=2e-6, i20=0.0)
        write_cfg(self.d, cfg)
        out = m.run("regulation", self.d)
        last = m.rising_edges(t, wave["cka20"], 0.6)[-1]
        w = (2e-6 - last) / 2
        expect = (1.03 * (0.5e-6 - last) + 1.01 * (last + w - 0.5e-6)) / w - 1
        self.assertAlmostEqual(out["v20_mean_err_pct"], 100 * expect, delta=0.01)
        self.assertGreater(out["v20_mean_err_pct"], 1.3)
        write_cfg(self.d, dict(cfg, t1=1.2e-6))
        with self.assertRaisesRegex(m.MeasureError, "stopped through"):
            m.run("regulation", self.d)

    def test_slices_must_hold_too(self):
        # the loads are in at 0.8 us; the down cell's code stays at 17 while its slices climb
        # from 1 to 2, 3 and 4 at 0.9, 1.0 and 1.1 us (push-up at a steady code): the loop
        # holds only from 1.1 us, so the
        # window begins t_hold = 0.3 us later, at 1.4 us: a run to 1.6 us leaves 5 cycles
        # (void), one to 3 us a figure
        for t_end, void in ((1.6e-6, True), (3e-6, False)):
            wave = self.regulation_wave(t_end=t_end)
            t = wave["time"]
            wave["code13"] = [17.0] * len(t)
            wave["k13"] = [float(min(4, max(1, 1 + int((x - 0.8e-6) / 0.1e-6 + 1e-6))))
                           for x in t]
            write_wave(self.d, "wave.txt", wave)
            write_cfg(self.d, dict(self.cfg_search, t_search=0.8e-6, t_hold=0.3e-6, t1=t_end))
            if void:
                with self.assertRaises(m.MeasureError):
                    m.run("regulation", self.d)
            else:
                self.assertAlmostEqual(m.run("regulation", self.d)["window_start_us"], 1.4,
                                       delta=0.01)

    def test_garbled_code_fails(self):
        for bad in ([12.5], [-1.0]):
            wave = self.regulation_wave()
            wave["code13"] = wave["code13"][:100] + bad + wave["code13"][101:]
            write_wave(self.d, "wave.txt", wave)
            write_cfg(self.d, self.cfg)
            with self.assertRaisesRegex(m.MeasureError, "is not a DCO code"):
                m.run("regulation", self.d)
        wave = self.regulation_wave()
        del wave["code20"]
        write_wave(self.d, "wave.txt", wave)
        with self.assertRaisesRegex(m.MeasureError, "no column code20"):
            m.run("regulation", self.d)

    def test_regulation_no_efficiency_at_no_load(self):
        write_wave(self.d, "wave.txt", self.regulation_wave())
        write_cfg(self.d, dict(self.cfg, i20=0.0))
        out = m.run("regulation", self.d)
        self.assertNotIn("efficiency_pct", out)
        self.assertAlmostEqual(out["v20_mean_err_pct"], 2.0, delta=0.02)

    def test_efficiency_sign_checked(self):
        write_wave(self.d, "wave.txt", self.regulation_wave(i_vin=+1.25e-3))
        write_cfg(self.d, self.cfg)
        with self.assertRaises(m.MeasureError):
            m.run("regulation", self.d)

    def test_loadstep_known(self):
        t = grid(3e-6)
        ts = 1e-6
        v13 = [1.3 - (0.1 if ts <= x < ts + 0.5e-6 else 0.0) for x in t]
        wave = {"time": t, "v20": [2.0] * len(t), "v13": v13,
                "cka20": clock(t), "cka13": clock(t)}
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg, t_step=ts, t_before=0.5e-6, t_settled=0.6e-6))
        out = m.run("loadstep", self.d)
        self.assertAlmostEqual(out["v13_excursion_mv"], 100.0, delta=0.5)
        self.assertAlmostEqual(out["v13_recover_us"], 0.5, delta=2 * T * 1e6)
        self.assertEqual(out["v20_recover_us"], 0.0)

    def test_loadstep_unsettled_is_void(self):
        # V13 still 5% low until 0.1 us before the step: the loop had not settled
        t = grid(3e-6)
        ts = 1e-6
        v13 = [1.235 if x < ts - 0.1e-6 else 1.3 for x in t]
        wave = {"time": t, "v20": [2.0] * len(t), "v13": v13,
                "cka20": clock(t), "cka13": clock(t)}
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg, t_step=ts, t_before=0.1e-6, t_settled=0.3e-6))
        with self.assertRaises(m.MeasureError):
            m.run("loadstep", self.d)

    def test_settled_sparse_cell_uses_its_last_cycle(self):
        # V20's cell switches every 0.3 us (a light load), longer than t_settled = 0.2 us: its
        # last whole cycle before the step (0.6 to 0.9 us) is judged. In band: a figure; 5%
        # low in that cycle only: void.
        t = grid(3e-6)
        ts = 1e-6
        slow = clock(t, f=1 / 0.3e-6, duty=0.1)
        for low, void in ((0.0, False), (0.1, True)):
            v20 = [2.0 - (low if 0.6e-6 <= x < 0.9e-6 else 0.0) for x in t]
            wave = {"time": t, "v20": v20, "v13": [1.3] * len(t), "cka20": slow,
                    "cka13": clock(t)}
            write_wave(self.d, "wave.txt", wave)
            write_cfg(self.d, dict(self.cfg, t_step=ts, t_before=0.2e-6, t_settled=0.2e-6))
            if void:
                with self.assertRaises(m.MeasureError):
                    m.run("loadstep", self.d)
            else:
                self.assertEqual(m.run("loadstep", self.d)["v13_excursion_mv"], 0.0)

    def test_settled_no_cycle_at_all_is_void(self):
        # V20's cell never switched before the step: nothing to judge, the run is void
        t = grid(3e-6)
        ts = 1e-6
        wave = {"time": t, "v20": [2.0] * len(t), "v13": [1.3] * len(t),
                "cka20": [0.0 if x < 1.5e-6 else 1.2 for x in t], "cka13": clock(t)}
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg, t_step=ts, t_before=0.2e-6, t_settled=0.2e-6))
        with self.assertRaises(m.MeasureError):
            m.run("loadstep", self.d)

    def test_linestep_known_and_unsettled(self):
        t = grid(3e-6)
        v20 = [2.0 + (0.06 if 1.5e-6 <= x < 1.8e-6 else 0.0) for x in t]   # 3% high
        wave = {"time": t, "v20": v20, "v13": [1.3] * len(t),
                "cka20": clock(t), "cka13": clock(t)}
        write_wave(self.d, "wave.txt", wave)
        cfg = dict(self.cfg, t0=1.0e-6, t1=2.9e-6, t_up=1.0e-6, t_settled=0.5e-6)
        write_cfg(self.d, cfg)
        self.assertAlmostEqual(m.run("linestep", self.d)["mean_err_pct"], 3.0, delta=0.01)
        wave["v13"] = [1.2 if x < 0.8e-6 else 1.3 for x in t]
        write_wave(self.d, "wave.txt", wave)
        with self.assertRaises(m.MeasureError):
            m.run("linestep", self.d)

    def unload_wave(self, rise20, rise13):
        # settled at 2.0 / 1.3 V; after the step at 1 us the rail(s) rise for 0.6 us (V20 by
        # 0.1 V, 5%) or 0.3 us (V13 by 0.06 V, 4.6%)
        t = grid(3e-6)
        ts = 1e-6
        v20 = [2.0 + (rise20 if ts <= x < ts + 0.6e-6 else 0.0) for x in t]
        v13 = [1.3 + (rise13 if ts <= x < ts + 0.3e-6 else 0.0) for x in t]
        return {"time": t, "v20": v20, "v13": v13, "cka20": clock(t), "cka13": clock(t)}

    def test_unload_known_both_orders(self):
        cfg = dict(self.cfg, t_step=1e-6, t_settled=0.5e-6)
        for unl, r20, r13, exc in ((20, 0.1, 0.06, 100.0), (13, 0.1, 0.06, 60.0),
                                   (13, 0.0, 0.06, 60.0)):
            write_wave(self.d, "wave.txt", self.unload_wave(r20, r13))
            write_cfg(self.d, dict(cfg, unload=unl))
            out = m.run("unload", self.d)
            # the later rail: V20 back at 0.6 us when it rose, else V13 at 0.3 us
            self.assertAlmostEqual(out["recover_us"], 0.6 if r20 else 0.3, delta=2 * T * 1e6)
            self.assertAlmostEqual(out["excursion_mv"], exc, delta=0.5)

    def test_unload_bad_rail(self):
        write_wave(self.d, "wave.txt", self.unload_wave(0.1, 0.0))
        write_cfg(self.d, dict(self.cfg, t_step=1e-6, t_settled=0.5e-6, unload=7))
        with self.assertRaises(m.MeasureError):
            m.run("unload", self.d)

    def burst_clock(self, t, starts, n_cycles=3):
        """A 30 MHz clock that runs n_cycles from each start, low otherwise."""
        return [1.2 if any(s <= x < s + n_cycles * T and ((x - s) * F) % 1.0 < 0.5
                           for s in starts) else 0.0 for x in t]

    def test_noload_current_and_refreshes(self):
        t = grid(1e-6)
        wave = {"time": t, "ivin": [-42e-6] * len(t),
                "cka20": self.burst_clock(t, (0.15e-6, 0.55e-6, 0.85e-6)),
                "cka13": clock(t)}
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg, t0=0.1e-6, t1=0.9e-6))
        out = m.run("noload", self.d)
        self.assertAlmostEqual(out["iin_ua"], 42.0, places=6)
        self.assertEqual((out["refreshes20"], out["refreshes13"]), (3, 1))

    def test_noload_one_refresh_is_void(self):
        t = grid(1e-6)
        wave = {"time": t, "ivin": [-42e-6] * len(t), "cka20": clock(t),
                "cka13": self.burst_clock(t, (0.4e-6,))}
        write_wave(self.d, "wave.txt", wave)
        write_cfg(self.d, dict(self.cfg, t0=0.1e-6, t1=0.9e-6))
        with self.assertRaises(m.MeasureError):
            m.run("noload", self.d)

    def test_noload_one_refresh_in_a_period(self):
        # V20's cell refreshes every 0.7 us (bursts at 0.05, 0.75, 1.45 us); V13's runs. A
        # window of 0.6 us (0.5 to 1.1 us) holds one refresh and is shorter than a period: a
        # figure. A window of 0.8 us (0.5 to 1.3 us) holds the same one refresh but is longer
        # than one period: void (it could have missed a refresh). No refresh in 0.9 to
        # 1.4 us: void.
        t = grid(2e-6)
        wave = {"time": t, "ivin": [-42e-6] * len(t),
                "cka20": self.burst_clock(t, (0.05e-6, 0.75e-6, 1.45e-6)), "cka13": clock(t)}
        write_wave(self.d, "wave.txt", wave)
        for t0, t1, void in ((0.5e-6, 1.1e-6, False), (0.5e-6, 1.3e-6, True),
                             (0.9e-6, 1.4e-6, True)):
            write_cfg(self.d, dict(self.cfg, t0=t0, t1=t1))
            if void:
                with self.assertRaises(m.MeasureError):
                    m.run("noload", self.d)
            else:
                out = m.run("noload", self.d)
                self.assertEqual(out["refreshes20"], 1)
                self.assertAlmostEqual(out["period20_us"], 0.7, delta=0.01)

    def test_startup_picks_worst_run_and_cb(self):
        t = grid(3e-6)
        cfg = dict(self.cfg, t_en=0.0, runs=2)
        for k, enter in enumerate((1.0e-6, 2.0e-6)):
            ramp = [min(1.0, x / enter) for x in t]
            write_wave(self.d, f"wave{k}.txt", {
                "time": t, "v20": [2.0 * r for r in ramp], "v13": [1.3 * r for r in ramp],
                "cka20": clock(t), "cka13": clock(t),
                "cb_d1": [-0.2 if k == 1 else -0.1] * len(t), "cb_u1": [1.0] * len(t),
                "cbw_u1": [-1.0 if k == 0 else -0.4] * len(t)})
        write_cfg(self.d, cfg)
        out = m.run("startup", self.d)
        # the slower run enters 3% when 1 - x/enter < 0.03, at 0.97 * 2 us (within a cycle)
        self.assertAlmostEqual(out["settle_us"], 1.94, delta=2 * T * 1e6)
        self.assertAlmostEqual(out["cb_min_mv"], -200.0)
        # the highest node-less-well is -0.4 V (run 1): a margin of +400 mV
        self.assertAlmostEqual(out["well_margin_mv"], 400.0)


    def write_unsettled_startup(self):
        """A start-up whose V13 stays 23% low, with its lowest V(CB) -350 mV and its nodes
        1 V below their well."""
        t = grid(2e-6)
        write_wave(self.d, "wave0.txt", {
            "time": t, "v20": [2.0] * len(t), "v13": [1.0] * len(t),
            "cka20": clock(t), "cka13": clock(t), "cb_d1": [-0.35] * len(t),
            "cbw_u1": [-1.0] * len(t)})
        write_cfg(self.d, dict(self.cfg, t_en=0.0, runs=1))

    def test_startup_not_settled_is_void_but_junctions_stand(self):
        self.write_unsettled_startup()
        with self.assertRaises(m.PartlyVoid) as cm:
            m.run("startup", self.d)
        self.assertNotIn("settle_us", cm.exception.figures)
        self.assertAlmostEqual(cm.exception.figures["cb_min_mv"], -350.0)
        self.assertAlmostEqual(cm.exception.figures["well_margin_mv"], 1000.0)

    def test_startup_void_prints_junctions_only(self):
        self.write_unsettled_startup()
        import contextlib
        import io
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf), contextlib.redirect_stderr(io.StringIO()):
            rc = m.main(["measure.py", "startup", self.d])
        self.assertEqual(rc, 0)
        printed = dict(line.split(" = ") for line in buf.getvalue().splitlines())
        self.assertEqual(sorted(printed), ["cb_min_mv", "well_margin_mv"])
        self.assertAlmostEqual(float(printed["cb_min_mv"]), -350.0)

    def test_startup_settles_from_the_last_enable(self):
        # a rail low until 1.5 us and at target after: from t_en = 1.0 us it settles in 0.5 us
        t = grid(3e-6)
        v13 = [1.0 if x < 1.5e-6 else 1.3 for x in t]
        write_wave(self.d, "wave0.txt", {
            "time": t, "v20": [2.0] * len(t), "v13": v13,
            "cka20": clock(t), "cka13": clock(t), "cb_d1": [0.0] * len(t),
            "cbw_u1": [-1.0] * len(t)})
        write_cfg(self.d, dict(self.cfg, t_en=1.0e-6, runs=1))
        self.assertAlmostEqual(m.run("startup", self.d)["settle_us"], 0.5, delta=2 * T * 1e6)

    def test_startup_without_junction_columns_fails(self):
        t = grid(2e-6)
        write_wave(self.d, "wave0.txt", {
            "time": t, "v20": [2.0] * len(t), "v13": [1.3] * len(t),
            "cka20": clock(t), "cka13": clock(t)})
        write_cfg(self.d, dict(self.cfg, t_en=0.0, runs=1))
        with self.assertRaises(m.MeasureError) as cm:
            m.run("startup", self.d)
        self.assertNotIsInstance(cm.exception, m.PartlyVoid)


class Garbled(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(m.MeasureError):
                m.run("regulation", d)

    def test_garbled_wave(self):
        with self.assertRaises(m.MeasureError):
            m.read_table(os.path.join(HERE, "cases", "garbled_wave.txt"))

    def test_garbled_cfg(self):
        with self.assertRaises(m.MeasureError):
            m.read_cfg(os.path.join(HERE, "cases", "garbled_cfg.txt"))

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            t = grid(1e-6)
            write_wave(d, "wave.txt", {"time": t, "v20": [2.0] * len(t)})
            write_cfg(d, {"vlogic": 1.2, "v20_target": 2, "v13_target": 1.3, "t0": 0, "t1": 1e-6})
            with self.assertRaises(m.MeasureError):
                m.run("regulation", d)

    def test_main_fails_on_garbage(self):
        with tempfile.TemporaryDirectory() as d:
            self.assertEqual(m.main(["measure.py", "regulation", d]), 1)

    def test_no_cycle_in_window(self):
        with self.assertRaises(m.MeasureError):
            m.cycle_windows([], 0.0, 0.5e-6)


if __name__ == "__main__":
    unittest.main()
