// jescap_ctrl_tb: self-checking Icarus bench for rtl/jescap_ctrl.sv (default parameters).
//
// What it checks, each against an answer fixed here or by a reference model
// written from the behaviour's description (real-number rounding, not the RTL's
// integer tables):
//   1. Reset: EN low from time 0; from the first CLK edge on, no output is
//      unknown and all hold their reset values (RUN 0, SLICE 0, codes 0, CAL 1,
//      CKSEL 1, trims 100000). Checked again for a reset in the middle of a run.
//   2. Calibration: each comparator model decides at the rising edge of its own
//      CMPCK and reads high when trim >= its threshold, but only once the trim
//      has been stable for 2 CLK before that edge (else it reads the wrong
//      answer). The search must end at threshold - 1 for both cells, thresholds
//      unequal in both orders (37/10 and 10/37) and at the ends (1/63), each
//      comparator must be clocked exactly 6 times, and CAL must fall
//      6 x CAL_WAIT CLK after reset release.
//   3. Run: directed and seeded pseudo-random comparator readings; after every
//      CLK edge RUN, SLICE (thermometer), CODE (binary, 0..31) and CKSEL of both
//      cells must equal the model (a step reads high if the reading was high at
//      any edge since the last step, and full-high if at every edge; only
//      full-high steps push the code down);
//      CMPCK stays low while a cell runs, and while a cell is stopped each step
//      reads a decision clocked 3 CLK before it. Directed phases cover push-up
//      by slices and by code, gear up to k = 4, saturation at 31, a single high
//      after a climb (slices kept), steps high at some edges only (-1, no push),
//      gear down, push-down by code, stop, stay stopped,
//      restart.
//   4. S3ON13 (the down cell's full S3): low from reset and through calibration, high from
//      the first step of the running V13 cell that reads high, or that reads low at k = 4 and
//      code 31, until the next reset; each of the two rules must raise it at least once.
// Prints `failures = N`, `unknown_outputs = N`, `cal_clk = N`; exits 1 on any failure.

`timescale 1ps/1ps

// The controller's parameters, passed to the DUT; the defaults are the RTL's, and
// `iverilog -Pjescap_ctrl_tb.NAME=VALUE` checks another setting.
module jescap_ctrl_tb #(
    parameter int CAL_WAIT = 4, U = 2, PUSH = 3,
    parameter int CODE_START = 16, CODE_RESTART = 4, CODE_MIN = 4, GEAR_UP = 20, GEAR_DOWN = 6, F0_HALF = 5,
    parameter int SEARCH_MAX = 8, WAKE = 5
);

    localparam time TCLK = 20000;           // 50 MHz

    logic CLK = 1'b0, EN = 1'b0;
    logic CMP20, CMP13;
    logic        CAL, RUN20, RUN13, CKSEL20, CKSEL13, CMPCK20, CMPCK13, S3ON13;
    logic [5:0]  TRIM20, TRIM13;
    logic [3:0]  SLICE20, SLICE13;
    logic [30:0] CODE20, CODE13;

    jescap_ctrl #(.CAL_WAIT(CAL_WAIT), .U(U), .PUSH(PUSH), .CODE_START(CODE_START),
                  .CODE_RESTART(CODE_RESTART), .CODE_MIN(CODE_MIN), .GEAR_UP(GEAR_UP),
                  .GEAR_DOWN(GEAR_DOWN), .F0_HALF(F0_HALF), .SEARCH_MAX(SEARCH_MAX), .WAKE(WAKE)) dut (.*);

    always #(TCLK / 2) CLK = ~CLK;

    int failures = 0, unknowns = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
    endtask

    // ------------------------------------------------------------------
    // Comparator models and stimulus.
    // cal phase: a StrongARM model clocked by its CMPCK that reads the trim right
    // only when the trim has been stable for >= 2 CLK periods.
    // run phase: readings set by the test (drive_cmp), changed away from CLK edges.
    // ------------------------------------------------------------------
    int   thr [2];                      // trim thresholds for calibration
    logic cal_mode = 1'b1;
    logic [1:0] run_cmp = 2'b00;
    logic [1:0] cal_cmp = 2'b00;
    time  trim_changed [2] = '{0, 0};
    logic [5:0] trim_prev [2];

    always @(TRIM20) trim_changed[0] = $time;
    always @(TRIM13) trim_changed[1] = $time;

    int  n_fire [2] = '{0, 0};          // comparator clocks during one calibration
    time last_fire [2] = '{0, 0};       // last CMPCK rising edge of each cell
    time prev_fire [2] = '{0, 0};       // the one before

    task automatic decide(input int c);
        logic [5:0] t;
        logic right;
        t = (c == 0) ? TRIM20 : TRIM13;
        right = (t >= thr[c]);
        n_fire[c]++;
        prev_fire[c] = last_fire[c];
        last_fire[c] = $time;
        // Decision a little after the edge, as a real comparator's.
        cal_cmp[c] <= #(500) (($time - trim_changed[c]) >= 2 * TCLK) ? right : !right;
    endtask

    always @(posedge CMPCK20) decide(0);
    always @(posedge CMPCK13) decide(1);

    assign CMP20 = cal_mode ? cal_cmp[0] : run_cmp[0];
    assign CMP13 = cal_mode ? cal_cmp[1] : run_cmp[1];

    // ------------------------------------------------------------------
    // Reference model of one cell's regulation loop.
    // ------------------------------------------------------------------
    // State of the model: index 0 = V20 cell, 1 = V13 cell.
    int m_run [2], m_k [2], m_code [2], m_lows [2], m_highs [2], m_s [2], m_wake [2];
    // S3ON13: set by the first step of the running V13 cell that reads high, until reset.
    bit m_s3on = 0;

    function automatic int rnd(input real x);
        return $rtoi(x + 0.5);            // halves round up
    endfunction

    // The code at kn slices that keeps k x f_sw, f_sw ~ (code + F0_HALF / 2):
    // round((code + F0_HALF / 2) k / kn - F0_HALF / 2), clipped to 0..31.
    function automatic int gear(input int k, input int kn, input int code);
        int g;
        g = rnd((code + F0_HALF / 2.0) * k / kn - F0_HALF / 2.0);
        return (g < 0) ? 0 : ((g > 31) ? 31 : g);
    endfunction

    // One step of one cell; run/k/code/lows/highs/step/wake in and out.
    task automatic model_step(inout int run, inout int k, inout int code,
                              inout int lows, inout int highs, inout int st, inout int wake,
                              input bit high, input bit full);
        if (!run) begin
            if (!high) begin
                run = 1; k = 1; code = CODE_RESTART; lows = 0; highs = 0; st = 1; wake = WAKE;
            end
        end else if (wake > 0 && !high) begin
            wake = wake - 1;                  // restarted: hold until a fresh decision
        end else if (high) begin
            bit push;
            int mv;
            push = full && (highs >= PUSH);
            wake = 0;
            lows = 0;
            highs = !full ? 0 : ((highs >= PUSH) ? PUSH : highs + 1);
            mv = push ? st : ((st > 1) ? st / 2 : 1);
            st = push ? ((2 * st > SEARCH_MAX) ? SEARCH_MAX : 2 * st) : mv;
            begin
                code = code - mv;
                if (code < 0) code = 0;
                if (k > 1 && code < GEAR_DOWN) begin
                    code = gear(k, k - 1, code);
                    k = k - 1;
                end else if (k == 1 && code < CODE_MIN) begin
                    run = 0; code = 0;
                end
            end
        end else begin
            bit push;
            int mv;
            push = (lows >= PUSH);
            wake = 0;
            highs = 0;
            lows = push ? PUSH : lows + 1;
            mv = push ? st : ((st > 1) ? st / 2 : 1);
            st = push ? ((2 * st > SEARCH_MAX) ? SEARCH_MAX : 2 * st) : mv;
            if (push && k < 4) begin
                k = k + 1;
            end else if (code >= GEAR_UP && k < 4) begin
                code = gear(k, k + 1, code);
                k = k + 1;
            end else begin
                code = code + mv;
                if (code > 31) code = 31;
            end
        end
    endtask

    // How often each case of the loop was reached (each must be, or the run fails).
    int n_push_k = 0, n_push_code = 0, n_gear_up = 0, n_sat = 0, n_keep = 0, n_gear_down = 0;
    int n_push_dn = 0, n_part_hi = 0, n_stop = 0, n_stay = 0, n_restart = 0;
    int n_search = 0, n_wake = 0, n_wake_hi = 0;
    int n_s3on_bad = 0, n_s3on_high = 0;    // S3ON13 against the model; edges it was high
    int n_s3on_by_high = 0, n_s3on_by_sat = 0;  // rises by a high step, by a saturated low

    task automatic count_case(input int run, input int k, input int code, input int lows,
                              input int highs, input int st, input int wake, input int n_run,
                              input int n_k, input int n_code, input bit high, input bit full);
        int half;
        half = (st > 1) ? st / 2 : 1;
        if (wake > 0 && !high && n_k == k && n_code == code)                 n_wake++;
        if (wake > 0 && high)                                               n_wake_hi++;
        if (wake > 0) return;
        if (run && !high && lows >= PUSH && n_k == k + 1 && n_code == code) n_push_k++;
        if (run && !high && lows >= PUSH && k == 4 && st >= 2 && n_code == code + st) n_push_code++;
        if (run && !high && lows < PUSH && code >= GEAR_UP && n_k == k + 1)  n_gear_up++;
        if (run && !high && k == 4 && code == 31)                           n_sat++;
        if (run && high && highs == 0 && lows >= PUSH && n_k == k && k > 1) n_keep++;
        if (run && high && highs < PUSH && n_k == k - 1)                    n_gear_down++;
        if (run && full && highs >= PUSH && st >= 2 && n_k == k && n_code == code - st) n_push_dn++;
        if (run && high && !full && highs >= PUSH && n_k == k && n_code == code - half) n_part_hi++;
        if (run && st >= 4 && !(high ? (full && highs >= PUSH) : (lows >= PUSH))
            && n_k == k && (n_code == code + half || n_code == code - half))  n_search++;
        if (run && !n_run)                                                  n_stop++;
        if (!run && high)                                                   n_stay++;
        if (!run && n_run)                                                  n_restart++;
    endtask

    // Readings as the controller sees them: sampled at CLK edge e-2, used at e.
    logic [1:0] seen1, seen2;
    logic [1:0] acc = 2'b00;            // readings seen since the last step, or-ed
    logic [1:0] acc_all = 2'b11;        // the same, and-ed
    int  clk_since_run;                 // CLK edges since CAL fell, -1 before
    int  steps;                         // model steps taken
    bit  checking = 0;
    bit  was_stopped [2] = '{0, 0};

    always @(posedge CLK) begin
        logic [1:0] used;
        used  = seen2;
        seen2 = seen1;
        seen1 = {CMP13, CMP20};
        if (!checking) begin
            clk_since_run = -1;
            acc = 2'b00;
            acc_all = 2'b11;
        end else begin
            logic [1:0] full;
            clk_since_run++;
            if (!(clk_since_run > 0 && clk_since_run % U == 0)) begin
                acc = acc | used;
                acc_all = acc_all & used;
            end
            if (clk_since_run > 0 && clk_since_run % U == 0) begin
                full = used & acc_all;  // high at every edge since the last step
                used = used | acc;      // high at any edge since the last step
                acc  = 2'b00;
                acc_all = 2'b11;
                for (int c = 0; c < 2; c++) begin
                    int run, k, code, lows, highs, st, wake;
                    run = m_run[c]; k = m_k[c]; code = m_code[c];
                    lows = m_lows[c]; highs = m_highs[c]; st = m_s[c]; wake = m_wake[c];
                    // A cell stopped since the step before reads a decision that its
                    // CMPCK clocked 3 CLK before this edge (one of its last two clocks,
                    // since it is clocked once every U = 2 CLK).
                    if (!run && was_stopped[c] && $time - last_fire[c] != 3 * TCLK
                        && $time - prev_fire[c] != 3 * TCLK)
                        fail($sformatf("cell %0d stopped: comparator last clocked %0t ps before the step",
                                       c, $time - last_fire[c]));
                    was_stopped[c] = !run;
                    if (c == 1 && run && !m_s3on && used[c]) n_s3on_by_high++;
                    if (c == 1 && run && !m_s3on && !used[c] && k == 4 && code == 31)
                        n_s3on_by_sat++;
                    if (c == 1 && run && (used[c] || (k == 4 && code == 31))) m_s3on = 1;
                    model_step(m_run[c], m_k[c], m_code[c], m_lows[c], m_highs[c], m_s[c],
                               m_wake[c], used[c], full[c]);
                    count_case(run, k, code, lows, highs, st, wake, m_run[c], m_k[c], m_code[c],
                               used[c], full[c]);
                end
                steps++;
            end
        end
    end

    // Compare a little after each edge.
    always @(posedge CLK) begin
        #(1000);
        // Reduction XOR: x or z on any bit gives x. ($isunknown on this
        // concatenation gave spurious hits in Icarus 13.)
        if ((^{CAL, TRIM20, TRIM13, RUN20, SLICE20, CODE20, CKSEL20, CMPCK20,
               RUN13, SLICE13, CODE13, CKSEL13, CMPCK13, S3ON13}) === 1'bx) begin
            // Checked from the first CLK edge on, EN low since time 0.
            unknowns++;
            fail($sformatf("unknown output: %b %b %b %b %b %b %b %b %b %b %b %b %b %b", CAL, TRIM20,
                           TRIM13, RUN20, SLICE20, CODE20, CKSEL20, CMPCK20, RUN13, SLICE13,
                           CODE13, CKSEL13, CMPCK13, S3ON13));
        end
        if (checking) check_cell(0, RUN20, SLICE20, CODE20, CKSEL20, CMPCK20);
        if (checking) check_cell(1, RUN13, SLICE13, CODE13, CKSEL13, CMPCK13);
        if (checking && S3ON13 !== m_s3on) begin
            n_s3on_bad++;
            fail($sformatf("S3ON13 %b, model %0d", S3ON13, m_s3on));
        end
        if (checking && S3ON13 === 1'b1) n_s3on_high++;
    end

    task automatic check_cell(input int c, input logic run, input logic [3:0] slice,
                              input logic [30:0] code, input logic cksel, input logic cmpck);
        logic [3:0] s_exp;
        logic [30:0] c_exp;
        for (int i = 0; i < 4; i++) s_exp[i] = m_run[c] && (i < m_k[c]);
        for (int i = 0; i < 31; i++) c_exp[i] = (i < m_code[c]);
        if (run !== 1'(m_run[c]) || slice !== s_exp || code !== c_exp
            || m_code[c] < 0 || m_code[c] > 31
            || cksel !== !m_run[c] || (m_run[c] && cmpck !== 1'b0))
            fail($sformatf("cell %0d: run %b slice %b code %b cksel %b cmpck %b, model run %0d k %0d code %0d",
                           c, run, slice, code, cksel, cmpck, m_run[c], m_k[c], m_code[c]));
    endtask

    task automatic check_reset_values(input string when);
        if (CAL !== 1'b1 || TRIM20 !== 6'b100000 || TRIM13 !== 6'b100000 ||
            RUN20 !== 1'b0 || RUN13 !== 1'b0 || SLICE20 !== 4'b0 || SLICE13 !== 4'b0 ||
            CODE20 !== 31'b0 || CODE13 !== 31'b0 || CKSEL20 !== 1'b1 || CKSEL13 !== 1'b1 ||
            CMPCK20 !== 1'b0 || CMPCK13 !== 1'b0 || S3ON13 !== 1'b0)
            fail({"reset values ", when});
    endtask

    // Hold both readings for n steps (changed between edges).
    task automatic hold(input logic r20, input logic r13, input int n);
        @(negedge CLK);
        run_cmp = {r13, r20};
        repeat (n * U) @(negedge CLK);
    endtask

    // For n steps, each reading high at one CLK edge of every U and low at the others
    // (the skip trimming some edges of a loaded cell): high but not full-high steps.
    task automatic hold_part(input logic r20, input logic r13, input int n);
        repeat (n) begin
            @(negedge CLK);
            run_cmp = {r13, r20};
            @(negedge CLK);
            run_cmp = 2'b00;
            repeat (U - 1) @(negedge CLK);
        end
    endtask

    // One calibration from EN rising: returns the CLK count until CAL fell.
    task automatic calibrate(input int t20, input int t13, output int cal_clk);
        thr[0] = t20; thr[1] = t13;
        cal_mode = 1'b1;
        checking = 0;
        @(negedge CLK);
        EN = 1'b1;
        cal_clk = 0;
        n_fire = '{0, 0};
        // Count from the edge that releases reset (two edges after EN rises).
        repeat (2) @(posedge CLK);
        #(1000);
        while (CAL === 1'b1 && cal_clk < 200) begin
            if (CKSEL20 !== 1'b1 || CKSEL13 !== 1'b1 || RUN20 !== 1'b0 || RUN13 !== 1'b0)
                fail("CKSEL low or RUN high during calibration");
            @(posedge CLK);
            #(1000);
            cal_clk++;
        end
        if (TRIM20 !== 6'(t20 - 1) || TRIM13 !== 6'(t13 - 1))
            fail($sformatf("calibration: trims %0d/%0d, expected %0d/%0d",
                           TRIM20, TRIM13, t20 - 1, t13 - 1));
        if (cal_clk != 6 * CAL_WAIT)
            fail($sformatf("calibration took %0d CLK, expected %0d", cal_clk, 6 * CAL_WAIT));
        if (n_fire[0] != 6 || n_fire[1] != 6)
            fail($sformatf("calibration clocked the comparators %0d/%0d times, expected 6",
                           n_fire[0], n_fire[1]));
        // CAL fell at this edge: the model starts both cells now.
        for (int c = 0; c < 2; c++) begin
            m_run[c] = 1; m_k[c] = 1; m_code[c] = CODE_START; m_lows[c] = 0; m_highs[c] = 0;
            m_s[c] = 1; m_wake[c] = 0;
            was_stopped[c] = 0;
        end
        m_s3on = 0;
        run_cmp  = {cal_cmp[1], cal_cmp[0]};    // the comparators' last decisions stay
        cal_mode = 1'b0;
        clk_since_run = 0;
        checking = 1;
    endtask

    task automatic reset_now(input string when);
        @(negedge CLK);
        #(3000);
        EN = 1'b0;
        checking = 0;
        #(1000);
        check_reset_values({when, ", asynchronous"});
        @(posedge CLK); #(1000);
        check_reset_values({when, ", first edge"});
        repeat (3) @(posedge CLK);
    endtask

    int unsigned lfsr = 32'h1d2c_3b4a;
    function automatic logic prbs();
        lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        return lfsr[0];
    endfunction

    int cal_clk, cal_worst;

    // Slices and code seen during the light-load refresh (either cell).
    bit in_refresh = 0;
    int refresh_max_k, refresh_max_code;
    always @(posedge CLK) begin
        #(1000);
        if (in_refresh) begin
            int k20, k13, c20, c13;
            k20 = $countones(SLICE20); k13 = $countones(SLICE13);
            c20 = $countones(CODE20);  c13 = $countones(CODE13);
            if (k20 > refresh_max_k) refresh_max_k = k20;
            if (k13 > refresh_max_k) refresh_max_k = k13;
            if (c20 > refresh_max_code) refresh_max_code = c20;
            if (c13 > refresh_max_code) refresh_max_code = c13;
        end
    end

    initial begin
        thr[0] = 37; thr[1] = 10;
        // 1. EN low from time 0.
        repeat (2) @(posedge CLK);
        #(1000);
        check_reset_values("EN low from time 0");

        // 2. Calibration, thresholds in both orders and at the ends.
        calibrate(37, 10, cal_clk);  cal_worst = cal_clk;
        reset_now("after calibration 37/10");
        calibrate(10, 37, cal_clk);  if (cal_clk > cal_worst) cal_worst = cal_clk;
        reset_now("after calibration 10/37");
        calibrate(1, 63, cal_clk);   if (cal_clk > cal_worst) cal_worst = cal_clk;

        // 3. Run, directed. Readings 20/13 unequal so the cells part.
        hold(0, 0, 30);     // climb: +1 x3, then a slice a step to k = 4, +4 to 31; saturate
        hold(1, 0, 1);      // cell 20: one high after the climb keeps k = 4
        hold(0, 0, 12);
        hold_part(1, 1, 8); // high at some edges only: -1 a step, no push, slices kept
        hold(0, 0, 12);
        hold(1, 1, 60);     // down: push-down by slices, then by code, stop; stay stopped
        hold(0, 0, 2);      // both restart at code 4 and hold (waking)
        hold(1, 1, 4);      // a fresh high at code 4, k = 1: stop
        hold(0, 0, 8 + WAKE); // restart, hold, +1 x3, push by slices to k = 4
        hold(1, 0, 2);      // cell 20: gear downs by code below GEAR_DOWN follow
        hold(0, 0, 20);     // cell 20 up to 31 and gear up by code (k < 4 at 31)
        hold(1, 1, 40);     // both down by code and stop
        // Light-load refresh: a low restarts both cells at code 4 and one slice, the stale
        // low the stopped comparators hold lasts WAKE steps (the cells hold), and the first
        // fresh decision, high, stops them: one slice and code 4 throughout.
        refresh_max_k = 0; refresh_max_code = 0; in_refresh = 1;
        hold(0, 0, WAKE + 1);
        hold(1, 1, 3);
        in_refresh = 0;
        if (refresh_max_k != 1 || refresh_max_code != CODE_RESTART || RUN20 !== 1'b0 || RUN13 !== 1'b0)
            fail($sformatf("light-load refresh: at most %0d slices and code %0d, RUN %b%b after the fresh high",
                           refresh_max_k, refresh_max_code, RUN20, RUN13));
        hold(0, 0, 1 + WAKE); // restart at code 4, k = 1, hold
        // three lows and a high, again and again: the code climbs a round with no push,
        // so it reaches GEAR_UP at k < 4 and gears up by code
        repeat (40) begin
            hold(0, 0, 3);
            hold(1, 1, 1);
        end
        hold(0, 1, 3);      // cell 20 restarts at code 4; cell 13 stays stopped
        hold(1, 0, 2);
        // Seeded pseudo-random readings, biased runs of each.
        for (int i = 0; i < 3000; i++) begin
            logic a, b;
            a = prbs(); b = prbs();
            hold(a, b, 1 + (prbs() ? 2 : 0));
        end
        reset_now("in the middle of a run");
        calibrate(20, 45, cal_clk);
        hold(0, 1, 20);
        // A start under a load the weak S3 cannot carry: V13 reads low until the down cell
        // saturates at 4 slices and code 31, which raises S3ON13.
        reset_now("before a start that saturates");
        calibrate(33, 18, cal_clk);     // V13's last trial reads low (trim 17)
        hold(0, 0, 24);
        hold(1, 1, 6);

        $display("cases: push_k %0d, push_code %0d, gear_up %0d, saturated %0d, keep_slices %0d, gear_down %0d, push_down %0d, part_high %0d, search %0d, stop %0d, stay_stopped %0d, restart %0d, wake_hold %0d, wake_fresh_high %0d",
                 n_push_k, n_push_code, n_gear_up, n_sat, n_keep, n_gear_down, n_push_dn,
                 n_part_hi, n_search, n_stop, n_stay, n_restart, n_wake, n_wake_hi);
        if (n_push_k == 0 || n_push_code == 0 || n_gear_up == 0 || n_sat == 0 || n_keep == 0 ||
            n_gear_down == 0 || n_push_dn == 0 || n_part_hi == 0 || n_search == 0 ||
            n_stop == 0 || n_stay == 0 || n_restart == 0 || n_wake == 0 || n_wake_hi == 0)
            fail("a case of the loop was never reached");
        $display("s3on: edges high %0d, mismatches %0d, rises by a high step %0d, by a saturated low %0d",
                 n_s3on_high, n_s3on_bad, n_s3on_by_high, n_s3on_by_sat);
        if (n_s3on_by_high == 0 || n_s3on_by_sat == 0) fail("S3ON13 never rose by one of its two rules");
        $display("steps = %0d", steps);
        $display("cal_clk = %0d", cal_worst);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "jescap_ctrl_tb: %0d failures", failures);
        $finish;
    end

endmodule
