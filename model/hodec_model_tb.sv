// =============================================================================
// hodec_model_tb.sv    HODEC control logic driving the analog model
// =============================================================================
`timescale 1ns / 1ps

module hodec_model_tb;

    // -------------------------------------------------------------------------
    // Clock, control logic and analog model
    // -------------------------------------------------------------------------
    localparam real PERIOD = 625.0;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic        [11:0] conv_len;
    logic               offset_sign;
    logic        [5:0]  offset_code, gain_code;
    logic               prst, ex, trp, trn, dmp, up, dn, stb, irst, cmp, drdy, ovr;
    logic signed [16:0] count;
    logic signed [29:0] data;

    always #(PERIOD / 2) clk = !clk;

    hodec_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .conv_len(conv_len),
        .prst(prst), .ex(ex), .trp(trp), .trn(trn), .dmp(dmp), .up(up), .dn(dn), .stb(stb), .irst(irst),
        .count(count), .data(data), .drdy(drdy), .ovr(ovr)
    );

    hodec_model core (
        .prst(prst), .ex(ex), .trp(trp), .trn(trn), .dmp(dmp), .up(up), .dn(dn), .stb(stb), .irst(irst),
        .offset_sign(offset_sign), .offset_code(offset_code), .gain_code(gain_code), .cmp(cmp)
    );

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------
    // Each line of +inputs=FILE holds an imbalance in farads and the number
    // of outputs to print for it. The first output after a change mixes two
    // imbalances, so +discard of them are skipped. One is enough, because the
    // triangular window gives the first decisions of a conversion almost no
    // weight. Each output line also gives the weighted sum of the newest
    // conversion alone, with its polarity already taken out, and the
    // overload flag.
    // The longest run of decisions one way while converting, over the outputs
    // of each input, is printed after them.
    int longest = 0;
    always @(posedge clk) if (ctrl.mode == 2'd1 && ctrl.run > longest) longest = ctrl.run;

    string  path;
    integer file, length, sign, offset, gain, discard, outputs, index, lines;
    real    imbalance;

    initial begin
        if (!$value$plusargs("inputs=%s", path)) $fatal(1, "hodec_model_tb: no +inputs=FILE");
        if (!$value$plusargs("conv_len=%d", length)) length = 1000;
        if (!$value$plusargs("offset_sign=%d", sign)) sign = 0;
        if (!$value$plusargs("offset_code=%d", offset)) offset = 0;
        if (!$value$plusargs("gain_code=%d", gain)) gain = 32;
        if (!$value$plusargs("discard=%d", discard)) discard = 1;
        conv_len    = length[11:0];
        offset_sign = sign[0];
        offset_code = offset[5:0];
        gain_code   = gain[5:0];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "hodec_model_tb: cannot open %0s", path);

        // Reset, then the settle of the logic
        core.imbalance = 0.0;
        #2000 rst_n = 1'b1;

        index = 0;
        while ($fscanf(file, "%f %d\n", imbalance, outputs) == 2) begin
            core.imbalance = imbalance;
            repeat (index == 0 ? 0 : discard) @(posedge drdy);
            longest = 0;
            repeat (outputs) begin
                @(posedge drdy);
                $display("model output %0d %.6e %0d %0d %0d %0d", index, imbalance, count, data, ctrl.previous, ovr);
            end
            $display("model longest_run %0d %0d", index, longest);
            index = index + 1;
        end
        $fclose(file);
        $display("model done %0d", index);
        $finish;
    end
endmodule
