// =============================================================================
// hodec_reset_tb.sv    reset test of the conversion control
// =============================================================================
`timescale 1ns / 100ps

module hodec_reset_tb;

    localparam real PERIOD = 625.0;

    logic               clk = 1'b0;
    logic               clock_on = 1'b0;
    logic               rst_n = 1'bx;
    logic               cmp = 1'bx;
    logic        [11:0] conv_len = 12'bx;
    logic               prst, ex, trp, trn, dmp, up, dn, stb, irst, drdy, ovr;
    logic signed [16:0] count;
    logic signed [29:0] data;

    hodec_ctrl dut (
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

    always #(PERIOD / 2) if (clock_on) clk = !clk;

    // -------------------------------------------------------------------------
    // Unknown outputs, each counted once
    // -------------------------------------------------------------------------
    localparam int OUTPUTS = 13;

    logic [OUTPUTS-1:0] seen_unknown = '0;
    logic               watching     = 1'b0;

    function automatic logic [OUTPUTS-1:0] unknown_now();
        return {$isunknown(prst), $isunknown(ex), $isunknown(trp), $isunknown(trn),
                $isunknown(dmp), $isunknown(up), $isunknown(dn), $isunknown(stb),
                $isunknown(irst), $isunknown(drdy), $isunknown(ovr), $isunknown(count), $isunknown(data)};
    endfunction

    task automatic sample(string where);
        logic [OUTPUTS-1:0] unknown;
        unknown = unknown_now();
        if (unknown & ~seen_unknown)
            $display("unknown output mask %b %s at %t", unknown, where, $realtime);
        seen_unknown |= unknown;
    endtask

    always @(posedge clk or negedge clk) if (watching) begin
        #1 sample("after a clock edge");
    end

    // Comparator with a fixed pattern once out of reset, or held high to
    // rail the loop
    int   strobes = 0;
    logic railing = 1'b0;
    always @(posedge stb) begin
        strobes++;
        #1 cmp = railing | (strobes[0] ^ strobes[3]);
    end

    // Overload flag values
    int failures = 0;

    task automatic expect_ovr(logic value, string where);
        if (ovr !== value) begin
            failures++;
            $display("FAIL ovr %b %s at %t, expected %b", ovr, where, $realtime, value);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the clock stopped and every input unknown
        #10 rst_n = 1'b0;
        #1 sample("in reset, clock stopped");
        watching = 1'b1;

        // clock running, inputs still unknown
        #10 clock_on = 1'b1;
        repeat (20) @(posedge clk);

        // release and run through settling and three conversions
        conv_len = 12'd3;
        cmp      = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16 * (8 + 3 * 3) + 4) @(posedge clk);

        // reset again on a falling edge in the middle of a conversion
        repeat (5) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b0;
        #1 sample("reset at a falling edge");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16 * 12) @(posedge clk);

        // reset after a rising edge, with conv_len = 0 pending
        conv_len = 12'd0;
        repeat (16 * 3 + 3) @(posedge clk);
        #100 rst_n = 1'b0;
        #1 sample("reset after a rising edge");
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n    = 1'b1;
        conv_len = 12'd2;
        repeat (16 * 16) @(posedge clk);
        #1 expect_ovr(1'b0, "with the loop inside its range");

        // a railed loop raises ovr, and reset clears it at once and for good
        railing = 1'b1;
        repeat (16 * 6) @(posedge clk);
        #1 expect_ovr(1'b1, "with the loop railed");
        @(negedge clk);
        rst_n = 1'b0;
        #1 expect_ovr(1'b0, "in reset after the loop railed");
        railing = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16 * (8 + 4 * 2) + 4) @(posedge clk);
        #1 expect_ovr(1'b0, "in the conversions after that reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
