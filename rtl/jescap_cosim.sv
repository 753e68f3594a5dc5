// jescap_cosim: jescap_ctrl behind one input vector and one output vector, for
// ngspice's d_cosim (simulation="ivlng"). Build: make rtl -> build/rtl/jescap_cosim.vvp.
//
// Vector map (fixed; the decks' d_cosim instances rely on it):
//   in[0] CLK, in[1] EN, in[2] CMP20, in[3] CMP13
//   out[0] CALN, out[6:1] TRIM20, out[12:7] TRIM13, out[13] RUN20, out[17:14] SLICE20,
//   out[48:18] CODE20, out[49] RUN13, out[53:50] SLICE13, out[84:54] CODE13,
//   out[85] CKSEL20, out[86] CKSEL13, out[87] CMPCK20, out[88] CMPCK13, out[89] S3ON13
// (CODE20, CODE13, SLICE20 and SLICE13 are thermometer codes, bit i high when the
// count is above i.)
// CALN is jescap_ctrl's CAL inverted: d_cosim's outputs are 0 at ngspice's operating
// point, before the first event, so each output whose switching moves charge in an analog
// block leaves the module at the polarity whose reset value is that 0. CAL resets to 1 and
// its mux joins INP to REFR; as CALN the operating point is already the reset state. CKSEL
// and TRIM keep their polarity: they switch logic inputs only (the clock mux's select, the
// trim lines' buffers), and the comparator is reset before calibration's first decision.
//
// The d_cosim node lists take each port MSB first, ports in declaration order:
//   adut [CMP13 CMP20 EN CLK] [out89 out88 ... out1 out0] jescap
// so list position j is in[3-j] and out[89-j].
//
// The output vector leaves the module as three port words, out[89:64],
// out[63:32] and out[31:0], declared in that order. The Icarus shim of d_cosim
// moves one 32-bit word per port (a single port wider than 32 bits reaches
// ngspice as all zeros), and three words declared MSB word first give ngspice
// exactly the 90-node list above: the deck sees one output vector.

`timescale 1ps/1ps

module jescap_cosim #(
    parameter int CAL_WAIT       = 4,
    parameter int U              = 2,
    parameter int PUSH           = 3,
    parameter int CODE_START     = 16,
    parameter int CODE_RESTART   = 4,
    parameter int CODE_MIN       = 4,
    parameter int GEAR_UP        = 20,
    parameter int GEAR_DOWN      = 6,
    parameter int F0_HALF        = 5,
    parameter int SEARCH_MAX     = 8,
    parameter int WAKE           = 5
) (
    input  wire [3:0]  in,
    output wire [89:64] out_hi,
    output wire [63:32] out_mid,
    output wire [31:0]  out_lo
);

    wire [89:0] out;
    wire        cal;
    assign {out_hi, out_mid, out_lo} = out;
    assign out[0] = ~cal;

    jescap_ctrl #(
        .CAL_WAIT      (CAL_WAIT),
        .U             (U),
        .PUSH          (PUSH),
        .CODE_START    (CODE_START),
        .CODE_RESTART  (CODE_RESTART),
        .CODE_MIN      (CODE_MIN),
        .GEAR_UP       (GEAR_UP),
        .GEAR_DOWN     (GEAR_DOWN),
        .F0_HALF       (F0_HALF),
        .SEARCH_MAX    (SEARCH_MAX),
        .WAKE          (WAKE)
    ) u_ctrl (
        .CLK    (in[0]),
        .EN     (in[1]),
        .CMP20  (in[2]),
        .CMP13  (in[3]),
        .CAL    (cal),
        .TRIM20 (out[6:1]),
        .TRIM13 (out[12:7]),
        .RUN20  (out[13]),
        .SLICE20(out[17:14]),
        .CODE20 (out[48:18]),
        .RUN13  (out[49]),
        .SLICE13(out[53:50]),
        .CODE13 (out[84:54]),
        .CKSEL20(out[85]),
        .CKSEL13(out[86]),
        .CMPCK20(out[87]),
        .CMPCK13(out[88]),
        .S3ON13 (out[89])
    );

endmodule
