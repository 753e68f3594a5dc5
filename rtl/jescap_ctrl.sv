// jescap_ctrl: JESCAP's controller (one 50 MHz clock, VDDL domain), which calibrates both
// comparators' trims and then steps each cell's slices and thermometer DCO code from its
// comparator's readings by the rules of doc/design-notes.md, "Controller: the loop's rules".

`timescale 1ps/1ps

module jescap_ctrl #(
    parameter int CAL_WAIT       = 4,   // CLK per trim bit: settling + one flop (>= 4)
    parameter int U              = 2,   // CLK per code step
    parameter int PUSH           = 3,   // readings in a row on one side before fast steps
    parameter int CODE_START     = 16,  // code at the start of run, k = 1
    parameter int CODE_RESTART   = 4,   // code when a stopped cell restarts, k = 1
    parameter int CODE_MIN       = 4,   // at k = 1 a step below this code stops the cell:
                                        // the DCO's lowest codes are left unused
    parameter int GEAR_UP        = 20,  // with k < 4 a low step at this code or above adds a slice
    parameter int GEAR_DOWN      = 6,   // with k > 1 a high step below this code drops a slice
    parameter int F0_HALF        = 5,   // the DCO's f_sw at code 0 in half-code steps of its
                                        // slope: f_sw ~ slope x (code + F0_HALF / 2)
    parameter int SEARCH_MAX     = 8,   // largest code step of the search
    parameter int WAKE           = 5    // steps a restarted cell holds for its DCO's first decision
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        CMP20,
    input  logic        CMP13,
    output logic        CAL,
    output logic [5:0]  TRIM20,
    output logic [5:0]  TRIM13,
    output logic        RUN20,
    output logic [3:0]  SLICE20,
    output logic [30:0] CODE20,
    output logic        CKSEL20,
    output logic        CMPCK20,
    output logic        RUN13,
    output logic [3:0]  SLICE13,
    output logic [30:0] CODE13,
    output logic        CKSEL13,
    output logic        CMPCK13,
    output logic        S3ON13
);

    // The stopped comparator's fire must fall 3 edges before a step: U >= 2.
    if (U < 2 || CAL_WAIT < 4 || WAKE < 1 || WAKE > 7 || F0_HALF < 0 || F0_HALF > 15 ||
        !(SEARCH_MAX == 1 || SEARCH_MAX == 2 || SEARCH_MAX == 4 || SEARCH_MAX == 8 ||
          SEARCH_MAX == 16)) begin : g_bad_params
        $error("jescap_ctrl: U >= 2, CAL_WAIT >= 4, WAKE 1..7, F0_HALF 0..15, SEARCH_MAX a power of 2 up to 16");
    end

    // ------------------------------------------------------------------
    // Reset synchroniser: asynchronous assertion, release after two edges.
    // ------------------------------------------------------------------
    logic [1:0] rst_sync;
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) rst_sync <= 2'b00;
        else     rst_sync <= {rst_sync[0], 1'b1};
    end
    wire rst_n = rst_sync[1];

    // ------------------------------------------------------------------
    // Comparator synchronisers: each comparator fires on its own cell's DCO
    // tap while running, asynchronous to CLK, so two flops each.
    // ------------------------------------------------------------------
    logic [1:0] cmp_meta, cmp_sync;   // [0] = CMP20, [1] = CMP13
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 2'b00;
            cmp_sync <= 2'b00;
        end else begin
            cmp_meta <= {CMP13, CMP20};
            cmp_sync <= cmp_meta;
        end
    end

    // ------------------------------------------------------------------
    // Calibration: one SAR for both comparators, sharing bit and wait counters.
    // ------------------------------------------------------------------
    localparam int WW = $clog2(CAL_WAIT + 1);
    logic          cal_q;
    logic [2:0]    cal_bit;           // trim bit under trial, 5 down to 0
    logic [WW-1:0] cal_cnt;           // CLK since the trial was set

    wire cal_read = cal_q && (cal_cnt == WW'(CAL_WAIT - 1));
    wire cal_done = cal_read && (cal_bit == 3'd0);

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            cal_q   <= 1'b1;
            cal_bit <= 3'd5;
            cal_cnt <= '0;
        end else if (cal_q) begin
            if (cal_read) begin
                cal_cnt <= '0;
                if (cal_bit == 3'd0) cal_q <= 1'b0;
                else                 cal_bit <= cal_bit - 3'd1;
            end else begin
                cal_cnt <= cal_cnt + 1'b1;
            end
        end
    end

    // One trial step of the search: a high reading means the trial code trips
    // too easily (larger code = reads high more easily), so clear the bit; then
    // set the next lower bit as the next trial.
    function automatic logic [5:0] sar_next(input logic [5:0] trim, input logic [2:0] b,
                                            input logic high);
        sar_next = trim;
        if (high)     sar_next[b]      = 1'b0;
        if (b != 3'd0) sar_next[b - 3'd1] = 1'b1;
    endfunction

    // ------------------------------------------------------------------
    // Step timer: one tick every U clocks, started at the end of calibration
    // so that both cells start together and step together.
    // ------------------------------------------------------------------
    localparam int UW = (U > 1) ? $clog2(U) : 1;
    logic [UW-1:0] u_cnt;
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n)                          u_cnt <= '0;
        else if (cal_q || u_cnt == UW'(U - 1)) u_cnt <= '0;
        else                                 u_cnt <= u_cnt + 1'b1;
    end
    wire step = !cal_q && (u_cnt == UW'(U - 1));
    // Edge at which a stopped cell's comparator fires: the step that reads it is 3 edges
    // later (decision, two synchroniser flops).
    localparam int FIRE_STOP = ((U - 4) % U + U) % U;
    wire fire_stop = !cal_q && (u_cnt == UW'(FIRE_STOP));
    // Edge at which a calibrating comparator fires: W-2 edges after the trial was set.
    wire fire_cal  = cal_q && (cal_cnt == WW'(CAL_WAIT - 3));

    // ------------------------------------------------------------------
    // Per-cell trim and regulation loop (identical for both cells).
    // ------------------------------------------------------------------
    localparam int PW = $clog2(PUSH + 1);

    wire [1:0]       cmp_c = cmp_sync;      // reading per cell, 1 = rail high
    wire [1:0][5:0]  trim_w;
    wire [1:0]       run_w, cksel_w, cmpck_w;
    wire [1:0][2:0]  k_w;
    wire [1:0][4:0]  code_w;
    wire [1:0]       hstep_w;                // a running cell's step reads high
    wire [1:0]       sat_w;                  // ... reads low at 4 slices and code 31

    for (genvar c = 0; c < 2; c++) begin : g_cell
        logic [5:0]    trim_q;
        logic          run_q, cksel_q, cmpck_q;
        logic [2:0]    k_q;           // active unit slices, 1..4
        logic [4:0]    code_q;        // DCO code, 0..31
        logic [PW-1:0] low_q, high_q; // readings in a row on each side, saturate at PUSH
        logic [4:0]    s_q;           // code step: a power of 2, 1..SEARCH_MAX
        logic [2:0]    wake_q;        // steps a restarted cell still holds, 0 = none

        logic          run_d;
        logic [2:0]    k_d;
        logic [4:0]    code_d;
        logic [PW-1:0] low_d, high_d;
        logic [4:0]    s_d;
        logic [2:0]    wake_d;

        // A step reads high if its comparator read high at any CLK edge since the last
        // step; full-high if it read high at every CLK edge since the last step.
        logic          seen_q;
        wire           high    = cmp_c[c] | seen_q;
        logic          all_q;
        wire           full    = cmp_c[c] & all_q;
        wire           push_up = (low_q == PW'(PUSH));
        wire           push_dn = (high_q == PW'(PUSH)) && full;
        // The search: a push step moves the code by s and then doubles s (up to
        // SEARCH_MAX); every other step first halves s (down to 1) and moves by that.
        wire [4:0]     s_half  = (s_q > 5'd1) ? (s_q >> 1) : 5'd1;
        wire [4:0]     s_dbl   = (s_q < 5'(SEARCH_MAX)) ? (s_q << 1) : 5'(SEARCH_MAX);
        wire [4:0]     up_step = push_up ? s_q : s_half;
        wire [4:0]     dn_step = push_dn ? s_q : s_half;
        // Candidate codes, clipped at 31 and 0.
        wire [5:0]     up_raw = 6'(code_q) + 6'(up_step);
        wire [4:0]     up = (up_raw > 6'd31) ? 5'd31 : 5'(up_raw);
        wire [4:0]     dn = (code_q < dn_step) ? 5'd0 : code_q - dn_step;

        always_ff @(posedge CLK or negedge rst_n) begin
            if (!rst_n)             seen_q <= 1'b0;
            else if (cal_q || step) seen_q <= 1'b0;
            else if (cmp_c[c])      seen_q <= 1'b1;
        end

        always_ff @(posedge CLK or negedge rst_n) begin
            if (!rst_n)             all_q <= 1'b1;
            else if (cal_q || step) all_q <= 1'b1;
            else if (!cmp_c[c])     all_q <= 1'b0;
        end

        always_ff @(posedge CLK or negedge rst_n) begin
            if (!rst_n)        trim_q <= 6'b100000;   // mid-scale = the MSB's first trial
            else if (cal_read) trim_q <= sar_next(trim_q, cal_bit, cmp_meta[c]);
        end

        always_comb begin
            run_d  = run_q;
            k_d    = k_q;
            code_d = code_q;
            low_d  = low_q;
            high_d = high_q;
            s_d    = s_q;
            wake_d = wake_q;

            if (cal_done) begin
                // Both cells start together at one slice.
                run_d  = 1'b1;
                k_d    = 3'd1;
                code_d = 5'(CODE_START);
                low_d  = '0;
                high_d = '0;
                s_d    = 5'd1;
                wake_d = '0;
            end else if (step && !run_q) begin
                // Stopped: a low reading restarts the cell at one slice and a low code.
                if (!high) begin
                    run_d  = 1'b1;
                    k_d    = 3'd1;
                    code_d = 5'(CODE_RESTART);
                    low_d  = '0;
                    high_d = '0;
                    s_d    = 5'd1;
                    wake_d = 3'(WAKE);
                end
            end else if (step && wake_q != 3'd0 && !high) begin
                // Restarted, no fresh decision yet: the low it reads may be the stopped
                // comparator's last decision, so the cell holds.
                wake_d = wake_q - 3'd1;
            end else if (step && high) begin
                // Rail high (while waking, a high can only be a fresh decision).
                wake_d = '0;
                low_d  = '0;
                high_d = !full ? '0 : (push_dn ? high_q : high_q + 1'b1);
                s_d    = push_dn ? s_dbl : s_half;
                if (k_q > 3'd1 && dn < 5'(GEAR_DOWN)) begin
                    // Gear down: one slice fewer, code raised to keep k x f_sw.
                    k_d    = k_q - 3'd1;
                    code_d = gear_code(k_q, k_q - 3'd1, dn);
                end else if (k_q == 3'd1 && dn < 5'(CODE_MIN)) begin
                    // Light load: stop the cell (DCO halted, switches open).
                    run_d  = 1'b0;
                    code_d = 5'd0;
                end else begin
                    code_d = dn;
                end
            end else if (step) begin
                // Rail low.
                wake_d = '0;
                high_d = '0;
                low_d  = push_up ? low_q : low_q + 1'b1;
                s_d    = push_up ? s_dbl : s_half;
                if (push_up && k_q < 3'd4) begin
                    // A run of lows: one slice more at the same code.
                    k_d = k_q + 3'd1;
                end else if (code_q >= 5'(GEAR_UP) && k_q < 3'd4) begin
                    // Gear up: one slice more, code lowered to keep k x f_sw.
                    k_d    = k_q + 3'd1;
                    code_d = gear_code(k_q, k_q + 3'd1, code_q);
                end else begin
                    code_d = up;
                end
            end
        end

        always_ff @(posedge CLK or negedge rst_n) begin
            if (!rst_n) begin
                run_q   <= 1'b0;
                k_q     <= 3'd1;
                code_q  <= 5'd0;
                low_q   <= '0;
                high_q  <= '0;
                s_q     <= 5'd1;
                wake_q  <= '0;
                cksel_q <= 1'b1;
                cmpck_q <= 1'b0;
            end else begin
                run_q   <= run_d;
                k_q     <= k_d;
                code_q  <= code_d;
                low_q   <= low_d;
                high_q  <= high_d;
                s_q     <= s_d;
                wake_q  <= wake_d;
                // Flops of their own, not decodes: they select and make the
                // comparator's clock and must not glitch.
                cksel_q <= !run_d;
                cmpck_q <= fire_cal || (fire_stop && !run_d);
            end
        end

        assign trim_w[c]  = trim_q;
        assign run_w[c]   = run_q;
        assign k_w[c]     = k_q;
        assign code_w[c]  = code_q;
        assign cksel_w[c] = cksel_q;
        assign cmpck_w[c] = cmpck_q;
        assign hstep_w[c] = step && run_q && high;
        assign sat_w[c]   = step && run_q && !high && k_q == 3'd4 && code_q == 5'd31;
    end

    // S3ON13: the down cell's S3 switches at full width once V13 has risen: at the first step
    // of the running down cell that reads high (V13 at its target), or that reads low with the
    // cell at 4 slices and code 31 (its weak S3 can give no more, as under the full load);
    // until then only their weak part closes, so that the first phase-B edges, with V13 near
    // 0 V, do not pull CB below VSS. A flop, low from reset.
    logic s3on_q;
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n)                        s3on_q <= 1'b0;
        else if (hstep_w[1] || sat_w[1])   s3on_q <= 1'b1;
    end

    // The code at k_n slices that keeps k x f_sw of the code at k slices, with f_sw taken
    // as a straight line through the DCO's codes (offset F0_HALF / 2 codes at code 0):
    // round((code + F0_HALF / 2) k / k_n - F0_HALF / 2), halves up, clipped to 0..31.
    function automatic logic [4:0] gear_code(input logic [2:0] k, input logic [2:0] k_n,
                                             input logic [4:0] code);
        logic [8:0] num;
        logic [8:0] r;
        num = (9'(code) * 9'd2 + 9'(F0_HALF)) * 9'(k);
        if (num < 9'(F0_HALF) * 9'(k_n)) return 5'd0;
        r = (num - 9'(F0_HALF) * 9'(k_n) + 9'(k_n)) / (9'd2 * 9'(k_n));
        return (r > 9'd31) ? 5'd31 : 5'(r);
    endfunction

    // ------------------------------------------------------------------
    // Outputs. CODE and SLICE are thermometer decodes of the code register and
    // the slice count (CODE[i] high when the code is above i), which may glitch
    // briefly as a register steps; their loads (DCO bias legs, slice enables
    // through level shifters) are levels, not clocks. CKSEL is a flop.
    // ------------------------------------------------------------------
    function automatic logic [30:0] therm31(input logic [4:0] n);
        for (int i = 0; i < 31; i++) therm31[i] = (i < n);
    endfunction

    function automatic logic [3:0] therm4(input logic on, input logic [2:0] k);
        for (int i = 0; i < 4; i++) therm4[i] = on && (i < k);
    endfunction

    assign CAL     = cal_q;
    assign TRIM20  = trim_w[0];
    assign TRIM13  = trim_w[1];
    assign RUN20   = run_w[0];
    assign RUN13   = run_w[1];
    assign SLICE20 = therm4(run_w[0], k_w[0]);
    assign SLICE13 = therm4(run_w[1], k_w[1]);
    assign CODE20  = therm31(code_w[0]);
    assign CODE13  = therm31(code_w[1]);
    assign CKSEL20 = cksel_w[0];
    assign CKSEL13 = cksel_w[1];
    assign CMPCK20 = cmpck_w[0];
    assign CMPCK13 = cmpck_w[1];
    assign S3ON13  = s3on_q;

endmodule
