// =============================================================================
// trim_part.sv                        One trimmed part for the search benches
// =============================================================================
`timescale 1ns / 1ps

module trim_part #(
    parameter real ERROR       = 0.0,
    parameter bit  DRAW_OFFSET = 1'b0,
    parameter real OFFSET      = 0.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [4:0] trim,
    output logic       cmp_en,
    output logic       busy,
    output logic       done
);

    localparam real VIN   = 5.0;
    localparam real VREF  = 1.2;
    localparam real VTGT  = 1.2024;
    localparam real ILOAD = 10e-3;

    real  vout, iq;
    logic cmp;

    // Parts without a drawn offset keep the model's own typical value.
    if (DRAW_OFFSET) begin : chip
        isagate_model #(.UNTRIMMED_ERROR(ERROR), .COMPARATOR_OFFSET(OFFSET)) model (
            .vin(VIN), .iload(ILOAD), .vout(vout), .vref(VREF), .trim(trim),
            .cmp_en(cmp_en), .cmp_clk(clk), .vtgt(VTGT), .cmp_out(cmp), .iq(iq));
    end else begin : chip
        isagate_model #(.UNTRIMMED_ERROR(ERROR)) model (
            .vin(VIN), .iload(ILOAD), .vout(vout), .vref(VREF), .trim(trim),
            .cmp_en(cmp_en), .cmp_clk(clk), .vtgt(VTGT), .cmp_out(cmp), .iq(iq));
    end

    isagate_trim search (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .cmp_en(cmp_en), .busy(busy), .done(done));

    function automatic real seen(input int code);
        return chip.model.settled_sense(code) + chip.model.COMPARATOR_OFFSET;
    endfunction

    // The search keeps a trial bit only while the comparator reads the tap as
    // not above VTGT, so on a monotonic ladder it ends on the highest code
    // whose settled tap plus offset is at or below VTGT, or on 0 if none is.
    function automatic int expected_code();
        int code;
        code = 0;
        for (int trial = 0; trial < 32; trial++) begin
            if (seen(trial) <= VTGT) code = trial;
        end
        return code;
    endfunction

    // distance from VTGT of the nearer of the two codes around it
    function automatic real margin();
        int  code;
        real low_side, high_side;
        code = expected_code();
        low_side  = (seen(code) <= VTGT) ? VTGT - seen(code) : seen(code) - VTGT;
        high_side = (code < 31) ? seen(code + 1) - VTGT : low_side;
        return (low_side < high_side) ? low_side : high_side;
    endfunction

    function automatic bit monotonic();
        for (int code = 1; code < 32; code++) begin
            if (seen(code) <= seen(code - 1)) return 1'b0;
        end
        return 1'b1;
    endfunction

    int searches = 0;
    always @(posedge busy) searches++;

    // Check after a search
    task automatic check(input string name, input int starts, output bit pass);
        int expected;
        expected = expected_code();
        pass = monotonic() && done === 1'b1 && busy === 1'b0 && cmp_en === 1'b0
               && trim === 5'(expected) && searches == starts;
        $display("%-4s  %-22s  error %+8.5f  offset %+7.4f mV  margin %7.4f mV  expected %2d  final %2d  done %b  busy %b  cmp_en %b  searches %0d  monotonic %b",
                 pass ? "pass" : "FAIL", name, ERROR, 1e3 * chip.model.COMPARATOR_OFFSET, 1e3 * margin(),
                 expected, trim, done, busy, cmp_en, searches, monotonic());
    endtask

endmodule
