// =============================================================================
// hodec_cosim.sv       conversion control wrapped for ngspice d_cosim
// =============================================================================
// d_cosim maps vector bits to the A-device lists most significant bit first.
`timescale 1ns / 1ps

module hodec_cosim (
    input  logic [14:0] in,    // clk rst_n cmp conv_len[11:0]
    output logic [9:0]  out    // prst ex trp trn dmp up dn stb irst drdy
);

    // -------------------------------------------------------------------------
    // Control
    // -------------------------------------------------------------------------
    logic               clk, rst_n, cmp;
    logic        [11:0] conv_len;
    logic               prst, ex, trp, trn, dmp, up, dn, stb, irst, drdy, ovr;
    logic signed [16:0] count;
    logic signed [29:0] data;

    assign {clk, rst_n, cmp, conv_len} = in;
    assign out = {prst, ex, trp, trn, dmp, up, dn, stb, irst, drdy};

    hodec_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .conv_len (conv_len),
        .prst     (prst),
        .ex       (ex),
        .trp      (trp),
        .trn      (trn),
        .dmp      (dmp),
        .up       (up),
        .dn       (dn),
        .stb      (stb),
        .irst     (irst),
        .count    (count),
        .data     (data),
        .drdy     (drdy),
        .ovr      (ovr)
    );

    // -------------------------------------------------------------------------
    // Conversion log, one line at each count update
    // -------------------------------------------------------------------------
    int   conversion = 0;
    int   polarity   = 1;
    logic ended      = 1'b0;

    // One-way run of decisions as the logic counts it (mode RUN, cleared
    // outside it), but without the logic's limit of 24, and the longest run
    // reached at a decision of each conversion.
    int   run        = 0;
    logic run_up     = 1'b0;
    int   longest    = 0;
    int   longest_of = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            conversion <= 0;
            ended      <= 1'b0;
            run         = 0;
            longest     = 0;
        end else begin
            ended <= ctrl.phase_end && ctrl.mode == 2'd1;
            if (ctrl.mode != 2'd1) begin
                run = 0;
            end else if (ctrl.up || ctrl.dn) begin
                run     = (run > 0 && ctrl.up == run_up) ? run + 1 : 1;
                run_up  = ctrl.up;
                longest = (run > longest) ? run : longest;
            end
            if (ctrl.phase_end && ctrl.mode == 2'd1) begin
                conversion <= conversion + 1;
                polarity   <= ctrl.negative ? -1 : 1;
                longest_of <= longest;
                longest     = 0;
            end
        end
    end

    // The leading newline keeps the line apart from the progress output of
    // ngspice.
    always @(negedge clk) begin
        if (rst_n && ended)
            $display("\nhodec conversion %0d polarity %s1 count %0d data %0d drdy %0d ovr %0d run %0d at %0d ns",
                     conversion, (polarity < 0) ? "-" : "+", count, data, drdy, ovr, longest_of, $time);
    end

endmodule
