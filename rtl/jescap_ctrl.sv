// jescap_ctrl: JESCAP controller, one clock (CLK, 50 MHz), VDDL domain.
//
// Cells: index 0 is the up cell (V20), index 1 the down cell (V13).
//
// Reset: EN low resets everything. EN is asynchronous to CLK, so it passes a
// two-flop reset synchroniser: assertion is asynchronous (outputs go to their
// reset values at once, and at the latest at the first CLK edge after EN goes
// low), release is synchronous to CLK (no flop sees reset release near an edge).
// Every flop has an asynchronous active-low reset from that synchroniser.
//
// Calibration (CAL high): the comparators' inputs are held on the reference by
// the cal_mux and the comparators are clocked by CMPCK, a flop output of this
// controller, so each decision is synchronous to CLK and settled (about 2 ns)
// long before the next edge: one flop (the synchroniser's first) reads it. Both
// 6-bit trims are found at once by successive approximation, MSB first:
//   edge n       trim trial changes
//   edge n+W-2   CMPCK rises: the comparator decides with W-2 CLK of trim settling
//   edge n+W-1   the synchroniser's first flop samples the decision
//   edge n+W     the reading is used (and the next trial set)
// CAL_WAIT = W = 4 gives the >= 2 CLK of settling and a calibration of 6 x 4 =
// 24 CLK (0.48 us) after reset release.
//
// The comparators decide only when a reading is needed. While a cell is not
// running (calibration, stopped) its comparator is clocked by CMPCK, a flop
// output high for one CLK period: once per trim trial in calibration (W-3 edges
// after the trial is set, as above), and once per step while the cell is
// stopped, 3 edges before the step that reads it. While a cell runs, CMPCK is
// low and cal_mux clocks the comparator from the cell's DCO tap instead.
//
// Run (CAL low): every U clocks each cell reads its comparator (1 = rail high at
// any of the U edges since the last step) and steps its DCO code. Gears add or drop unit slices so that the code stays
// in the upper part of its range, where one code step is a small part of f_sw,
// and the charge per edge follows the load instead of the full headroom.
// PUSH readings in a row on one side switch to fast steps until the reading
// turns: low, one slice more per step at the same code (the code +4 at k = 4);
// full-high, the code -4 a step (slices drop only through the gear-down rule, and
// a code below CODE_MIN at k = 1 stops the cell). A step is full-high when the
// comparator read high at every CLK edge since the last step: the skip then held
// the cell for the whole step, which under load happens only when the rail stands
// well above its target (a load released). A step that is high at some edges
// only, as when the skip trims a loaded cell's edges, steps the code by -1: fast
// steps on those drove the code and the slices far below the load's need and the
// rails sagged 15% (regulation bench, tt). A high reading after a climb keeps the
// slices: the load still needs them. Dropping a slice on a run of highs made a
// limit cycle of slices (regulation bench, tt).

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
    parameter int GEAR_DOWN      = 6    // with k > 1 a high step below this code drops a slice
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
    output logic [4:0]  CODE20,
    output logic        CKSEL20,
    output logic        CMPCK20,
    output logic        RUN13,
    output logic [3:0]  SLICE13,
    output logic [4:0]  CODE13,
    output logic        CKSEL13,
    output logic        CMPCK13
);

    // The stopped comparator's fire must fall 3 edges before a step: U >= 2.
    if (U < 2 || CAL_WAIT < 4) begin : g_bad_params
        $error("jescap_ctrl: U must be >= 2 and CAL_WAIT >= 4");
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

    for (genvar c = 0; c < 2; c++) begin : g_cell
        logic [5:0]    trim_q;
        logic          run_q, cksel_q, cmpck_q;
        logic [2:0]    k_q;           // active unit slices, 1..4
        logic [4:0]    code_q;        // DCO code, 0..31
        logic [PW-1:0] low_q, high_q; // readings in a row on each side, saturate at PUSH

        logic          run_d;
        logic [2:0]    k_d;
        logic [4:0]    code_d;
        logic [PW-1:0] low_d, high_d;

        // A step reads high if its comparator read high at any CLK edge since the last
        // step: while the skip regulates, every high decision has blocked a power edge,
        // so "high at any sample" means the cell had more than the load needs, and the
        // code settles where edges are rarely skipped (the lowest f_sw that carries the
        // load) instead of drifting up on the lows between skips.
        logic          seen_q;
        wire           high    = cmp_c[c] | seen_q;
        // Full-high: high at every CLK edge since the last step (the skip held the
        // cell the whole step). Only full-high steps count towards a push down.
        logic          all_q;
        wire           full    = cmp_c[c] & all_q;
        wire           push_up = (low_q == PW'(PUSH));
        wire           push_dn = (high_q == PW'(PUSH)) && full;
        // Candidate codes: after a low step (+1, or +4 in push at k = 4), clipped at
        // 31; after a high step (-1, or -4 in a push of full-high steps), clipped at 0.
        wire [5:0]     up_raw = 6'(code_q) + (push_up ? 6'd4 : 6'd1);
        wire [4:0]     up = (up_raw > 6'd31) ? 5'd31 : 5'(up_raw);
        wire [4:0]     dn_step = push_dn ? 5'd4 : 5'd1;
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

            if (cal_done) begin
                // Both cells start together at one slice, so V20 stays above V13
                // from the first edge.
                run_d  = 1'b1;
                k_d    = 3'd1;
                code_d = 5'(CODE_START);
                low_d  = '0;
                high_d = '0;
            end else if (step && !run_q) begin
                // Stopped (comparator clocked by CMPCK): a low reading restarts the
                // cell at one slice and a low code, so the first packet is small.
                if (!high) begin
                    run_d  = 1'b1;
                    k_d    = 3'd1;
                    code_d = 5'(CODE_RESTART);
                    low_d  = '0;
                    high_d = '0;
                end
            end else if (step && high) begin
                // Rail high.
                low_d  = '0;
                high_d = !full ? '0 : (push_dn ? high_q : high_q + 1'b1);
                if (k_q > 3'd1 && dn < 5'(GEAR_DOWN)) begin
                    // Gear down: one slice fewer, code raised to keep the current.
                    k_d    = k_q - 3'd1;
                    code_d = gear_down_code(k_q, dn);
                end else if (k_q == 3'd1 && dn < 5'(CODE_MIN)) begin
                    // Light load: stop the cell (DCO halted, switches open). The
                    // codes below CODE_MIN are not used: there the starved ring is
                    // slowest and least defined, and the edge skip already keeps
                    // each packet to one slice.
                    run_d  = 1'b0;
                    code_d = 5'd0;
                end else begin
                    code_d = dn;
                end
            end else if (step) begin
                // Rail low.
                high_d = '0;
                low_d  = push_up ? low_q : low_q + 1'b1;
                if (push_up && k_q < 3'd4) begin
                    // A run of lows: one slice more at the same code.
                    k_d = k_q + 3'd1;
                end else if (code_q >= 5'(GEAR_UP) && k_q < 3'd4) begin
                    // Gear up: one slice more, code lowered to keep the current.
                    k_d    = k_q + 3'd1;
                    code_d = gear_up_code(k_q, code_q);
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
                cksel_q <= 1'b1;
                cmpck_q <= 1'b0;
            end else begin
                run_q   <= run_d;
                k_q     <= k_d;
                code_q  <= code_d;
                low_q   <= low_d;
                high_q  <= high_d;
                // Flops of their own, not decodes: they select and make the
                // comparator's clock and must not glitch. CMPCK clocks the
                // comparator whenever the cell is not running: during calibration
                // and while stopped; it stays low while the cell runs.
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
    end

    // round(code k / (k + 1)) for k = 1, 2, 3 (halves round up).
    function automatic logic [4:0] gear_up_code(input logic [2:0] k, input logic [4:0] code);
        logic [7:0] r;
        case (k)
            3'd1:    r = (8'(code) + 8'd1) / 8'd2;
            3'd2:    r = (8'(code) * 8'd4 + 8'd3) / 8'd6;
            default: r = (8'(code) * 8'd6 + 8'd4) / 8'd8;
        endcase
        return 5'(r);
    endfunction

    // round(code k / (k - 1)) for k = 2, 3, 4 and code < GEAR_DOWN, clipped to 31.
    function automatic logic [4:0] gear_down_code(input logic [2:0] k, input logic [4:0] code);
        logic [7:0] r;
        case (k)
            3'd2:    r = 8'(code) * 8'd2;
            3'd3:    r = (8'(code) * 8'd3 + 8'd1) / 8'd2;
            default: r = (8'(code) * 8'd4 + 8'd1) / 8'd3;
        endcase
        return (r > 8'd31) ? 5'd31 : 5'(r);
    endfunction

    // ------------------------------------------------------------------
    // Outputs. CODE is the code register itself, in binary (the DCO's legs
    // are binary-weighted). SLICE is a thermometer decode of the slice count,
    // which may glitch briefly as the count steps; its loads (slice enables
    // through level shifters) are levels, not clocks. CKSEL is a flop.
    // ------------------------------------------------------------------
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
    assign CODE20  = code_w[0];
    assign CODE13  = code_w[1];
    assign CKSEL20 = cksel_w[0];
    assign CKSEL13 = cksel_w[1];
    assign CMPCK20 = cmpck_w[0];
    assign CMPCK13 = cmpck_w[1];

endmodule
