// =============================================================================
// hodec_ctrl_tb.sv     conversion control around the analog core model
// =============================================================================
`timescale 1ns / 1ps

module hodec_ctrl_tb;

    // -------------------------------------------------------------------------
    // Clock, stimulus and device under test
    // -------------------------------------------------------------------------
    localparam real PERIOD  = 625.0;
    localparam int  SETTLE  = 8;       // chop periods before the first count
    localparam int  TIMEOUT = 2000000; // clocks
    localparam real PF      = 1e-12;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               cmp;
    logic        [11:0] conv_len = 12'd4;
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

    // Gain code 28 sets Cg to the 2.0 pF of the ideal transfer, where the
    // typical part trims.
    hodec_model model (
        .prst        (prst),
        .ex          (ex),
        .trp         (trp),
        .trn         (trn),
        .dmp         (dmp),
        .up          (up),
        .dn          (dn),
        .stb         (stb),
        .irst        (irst),
        .offset_sign (1'b0),
        .offset_code (6'd0),
        .gain_code   (6'd28),
        .cmp         (cmp)
    );

    always #(PERIOD / 2) clk = !clk;

    int failures        = 0;
    int unknown_outputs = 0;

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endfunction

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    function automatic logic outputs_unknown();
        return (^{prst, ex, trp, trn, dmp, up, dn, stb, irst, drdy, ovr, count, data}) === 1'bx;
    endfunction

    always @(posedge clk or negedge clk) begin
        #1;
        if (rst_n && outputs_unknown()) begin
            unknown_outputs++;
            fail($sformatf("unknown output %b", {prst, ex, trp, trn, dmp, up, dn, stb, irst, drdy, count, data}));
        end
    end

    // -------------------------------------------------------------------------
    // Phase order and spacing
    // -------------------------------------------------------------------------
    realtime rise_time, fall_time;
    realtime track_close = -1.0, track_open = -1.0, dump_close = -1.0, dump_open = -1.0;
    realtime ex_change = -1.0, drdy_rise = -1.0;
    int      strobes = 0;

    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) fall_time = $realtime;

    // A switch around a capacitor closes on a falling edge and opens on a
    // rising edge of the clock.
    task automatic check_edges(string name, logic level);
        if (!rst_n) return;
        if (level && !(fall_time == $realtime && !clk))
            fail($sformatf("%s closes off a falling edge", name));
        if (!level && !(rise_time == $realtime && clk))
            fail($sformatf("%s opens off a rising edge", name));
    endtask

    always @(prst) check_edges("prst", prst);
    always @(dmp)  check_edges("dmp",  dmp);
    always @(trp)  check_edges("trp",  trp);
    always @(trn)  check_edges("trn",  trn);
    always @(irst) check_edges("irst", irst);

    // No switch closes on the edge where another opens, so buffer skew can't
    // set their order. The preamplifier reset and the dump share their window
    // by design and form one group.
    realtime group_close [3] = '{-1.0, -1.0, -1.0};
    realtime group_open  [3] = '{-1.0, -1.0, -1.0};

    task automatic check_group(int group, logic closed);
        if (!rst_n) return;
        foreach (group_close[other])
            if (other != group && (closed ? group_open[other] : group_close[other]) == $realtime)
                fail($sformatf("switch groups %0d and %0d close and open on one edge", group, other));
        if (closed) group_close[group] = $realtime;
        else        group_open[group]  = $realtime;
    endtask

    always @(prst or dmp) check_group(0, prst | dmp);
    always @(trp or trn)  check_group(1, trp | trn);
    always @(irst)        check_group(2, irst);

    always @(posedge dmp) if (rst_n) begin
        dump_close = $realtime;
        if (track_open >= 0.0 && $realtime - track_open != PERIOD / 2)
            fail("dump closes other than half a clock after the track opens");
    end

    // The half period cut by reset gives one short dump, which is not timed.
    logic first_dump = 1'b1;

    always @(negedge dmp) if (rst_n) begin
        dump_open = $realtime;
        if (!first_dump && $realtime - dump_close != 1.5 * PERIOD)
            fail("dump does not last 1.5 clocks");
        first_dump = 1'b0;
    end

    always @(posedge trp or posedge trn) if (rst_n) begin
        track_close = $realtime;
        if (dump_open >= 0.0 && $realtime - dump_open != PERIOD / 2)
            fail("track closes other than half a clock after the dump opens");
        #1;
        if (ex_change != $realtime - 1.0)
            fail("excitation edge not at the closing of the track");
    end

    always @(negedge trp or negedge trn) if (rst_n) begin
        track_open = $realtime;
        if (track_close >= 0.0 && $realtime - track_close != 5.5 * PERIOD)
            fail("track does not last 5.5 clocks");
        if (strobes != 6 && track_close >= 0.0)
            fail($sformatf("%0d strobes in a half period", strobes));
        strobes = 0;
    end

    always @(ex) if (rst_n) begin
        ex_change = $realtime;
        if (!(fall_time == $realtime && !clk)) fail("ex changes off a falling edge");
        if (dump_open == $realtime || dump_close == $realtime || prst !== dmp)
            fail("prst and ex change together");
    end

    // prst and dmp close and open together, so they are held to one window.
    always @(prst or dmp) begin
        #1;
        if (rst_n && prst !== dmp) fail("prst and dmp differ");
    end

    always @(posedge stb) begin
        strobes++;
        if (rise_time != $realtime) fail("strobe off a rising edge");
    end

    always @(negedge stb) if (fall_time != $realtime) fail("strobe ends off a falling edge");

    always @(posedge clk or negedge clk) begin
        #1;
        if (rst_n) begin
            if (trp && trn)           fail("trp and trn overlap");
            if (dmp && (trp || trn))  fail("dump and track overlap");
            if (up && dn)             fail("up and dn overlap");
            if ((up || dn) && dmp)    fail("DAC steered during the dump");
            if ((up || dn) && irst)   fail("DAC steered during integrator reset");
        end
    end

    always @(up or dn) if (rst_n && fall_time != $realtime)
        fail("DAC steering changes off a falling edge");

    always @(posedge drdy) drdy_rise = $realtime;
    always @(negedge drdy) if (rst_n && $realtime - drdy_rise != PERIOD)
        fail("drdy is not one clock long");

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------
    int drdy_pulses = 0;
    always @(posedge drdy) drdy_pulses++;

    int  number   = 0;
    real previous = 0.0;

    task automatic apply_reset();
        @(negedge clk);
        rst_n       = 1'b0;
        first_dump  = 1'b1;
        strobes     = 0;
        track_close = -1.0;
        track_open  = -1.0;
        dump_close  = -1.0;
        dump_open   = -1.0;
        #1;
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail("unknown output in reset");
        end
        if (!irst || up || dn || drdy || ovr || count !== 17'sd0 || data !== 30'sd0)
            fail("reset values wrong");
        #(2 * PERIOD);
        @(negedge clk);
        rst_n = 1'b1;
        number = 0;
        $display("restart after reset");
    endtask

    // Waits for the integrator reset to open, which starts conversion 1.
    task automatic wait_start(int expected_clocks);
        int clocks = 0;
        while (irst && clocks < TIMEOUT) begin
            @(posedge clk);
            #1;
            clocks++;
            if ((up || dn) && irst) fail("decision made while settling");
        end
        if (irst) fail("conversion never starts");
        if (expected_clocks > 0 && clocks != expected_clocks)
            fail($sformatf("conversion 1 starts after %0d clocks, not %0d", clocks, expected_clocks));
    endtask

    // A pulse of the input inside a conversion, printed with it. The sample
    // dumped in half period k is tracked in half period k - 1, so samples
    // first to last - 1 of the conversion see the pulse's level.
    string pulse_text = "";

    task automatic convert_pulse(int length, logic ready, real level, int first, int last, real next_imbalance);
        real base;
        base = model.imbalance;
        fork
            begin
                repeat (8 * (first - 1)) @(posedge clk);
                #1 model.imbalance = level;
                repeat (8 * (last - first)) @(posedge clk);
                #1 model.imbalance = base;
            end
        join_none
        pulse_text = $sformatf(" pulse %0.6e from %0d to %0d", level, first, last);
        convert(length, ready, next_imbalance);
    endtask

    // Runs one conversion of length chop periods and prints its result. The
    // sample tracked in the last half period is dumped in the next
    // conversion, so the imbalance of the next one is set at its start.
    task automatic convert(int length, logic ready, real next_imbalance);
        real imbalance;
        int  pulses;
        imbalance = model.imbalance;
        pulses    = drdy_pulses;
        repeat (16 * length - 8) @(posedge clk);
        #1 model.imbalance = next_imbalance;
        repeat (8) @(posedge clk);
        @(negedge clk);
        number++;
        $display("conversion %0d conv_len %0d imbalance %0.6e previous %0.6e count %0d data %0d drdy %0d ovr %0d%s",
                 number, length, imbalance, previous, count, data, drdy, ovr, pulse_text);
        pulse_text = "";
        previous = imbalance;
        if (drdy !== ready)
            fail($sformatf("conversion %0d drdy %0d, expected %0d", number, drdy, ready));
        if (drdy_pulses - pulses != (ready ? 1 : 0))
            fail($sformatf("conversion %0d gave %0d drdy pulses", number, drdy_pulses - pulses));
    endtask

    real levels [$];

    task automatic convert_levels(int length, int first_ready);
        for (int i = 0; i < levels.size(); i++)
            convert(length, i >= first_ready, levels[(i + 1 < levels.size()) ? i + 1 : i]);
    endtask

    // -------------------------------------------------------------------------
    // Tests
    // -------------------------------------------------------------------------
    real in_span [$] = '{0.4 * PF, 0.4 * PF, 0.4 * PF, 0.0, 0.0, -0.4 * PF, -0.4 * PF, 0.25 * PF, 0.25 * PF,
                       -0.5 * PF, -0.5 * PF, 0.5 * PF, 0.5 * PF, -0.13 * PF, -0.13 * PF};
    real beyond [$] = '{0.8 * PF, 0.8 * PF, 0.55 * PF, 0.55 * PF, 0.8 * PF, 0.8 * PF, 0.3 * PF, 0.3 * PF,
                       0.3 * PF, -0.65 * PF, -0.65 * PF, -0.8 * PF, -0.8 * PF, 0.8 * PF, 0.8 * PF, -0.55 * PF,
                       -0.8 * PF, -0.8 * PF, -0.2 * PF, -0.2 * PF, -0.2 * PF};
    real longest [$] = '{0.5 * PF, 0.5 * PF, 0.8 * PF, 0.8 * PF, -0.8 * PF, -0.8 * PF, -0.5 * PF, -0.5 * PF};

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        #1;
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail("unknown output in reset at power-up");
        end

        // across the span
        model.imbalance = in_span[0];
        conv_len        = 12'd4;
        apply_reset();
        wait_start(16 * SETTLE);
        levels = in_span;
        convert_levels(4, 2);

        // beyond the span and back, at the shortest conversions too
        levels = beyond;
        convert_levels(4, 0);
        for (int length = 1; length <= 2; length++) begin
            model.imbalance = beyond[0];
            conv_len        = length;
            apply_reset();
            wait_start(16 * SETTLE);
            convert_levels(length, 2);
        end

        // change of conv_len, taken at the next boundary
        model.imbalance = 0.26 * PF;
        conv_len        = 12'd4;
        apply_reset();
        wait_start(16 * SETTLE);
        convert(4, 1'b0, 0.26 * PF);
        convert(4, 1'b0, 0.26 * PF);
        convert(4, 1'b1, 0.26 * PF);
        fork
            begin
                repeat (20) @(posedge clk);
                conv_len = 12'd6;
            end
        join_none
        convert(4, 1'b1, 0.26 * PF);
        convert(6, 1'b0, 0.26 * PF);
        convert(6, 1'b0, 0.26 * PF);
        convert(6, 1'b1, 0.26 * PF);

        // conv_len = 0 stops at the boundary and holds the integrator in reset
        fork
            begin
                repeat (20) @(posedge clk);
                conv_len = 12'd0;
            end
        join_none
        convert(6, 1'b1, -0.18 * PF);
        begin
            logic signed [16:0] held_count;
            logic signed [29:0] held_data;
            int pulses;
            held_count = count;
            held_data  = data;
            pulses     = drdy_pulses;
            repeat (2) @(posedge clk);
            #1;
            if (!irst) fail("integrator not reset after conv_len = 0");
            repeat (16 * 20) begin
                @(posedge clk);
                if (up || dn || !irst) fail("converting with conv_len = 0");
            end
            if (count !== held_count || data !== held_data || drdy_pulses != pulses)
                fail("count, data or drdy moved while stopped");
        end
        conv_len = 12'd3;
        wait_start(0);
        $display("restart after stop");
        convert(3, 1'b0, -0.18 * PF);
        convert(3, 1'b0, -0.18 * PF);
        convert(3, 1'b1, -0.18 * PF);
        convert(3, 1'b1, -0.18 * PF);

        // reset in the middle of a conversion
        repeat (37) @(posedge clk);
        apply_reset();
        wait_start(16 * SETTLE);
        convert(3, 1'b0, -0.18 * PF);

        // overload pulses of both signs that start and end inside one
        // conversion, and pulses that stay inside the span
        model.imbalance = 0.0;
        conv_len        = 12'd8;
        apply_reset();
        wait_start(16 * SETTLE);
        repeat (2) convert(8, 1'b0, 0.0);
        convert_pulse(8, 1'b1, 0.8 * PF, 4, 12, 0.0);
        repeat (4) convert(8, 1'b1, 0.0);
        convert_pulse(8, 1'b1, -0.8 * PF, 5, 13, 0.0);
        repeat (4) convert(8, 1'b1, 0.0);
        convert_pulse(8, 1'b1, 0.45 * PF, 4, 12, 0.0);
        convert(8, 1'b1, 0.0);
        convert_pulse(8, 1'b1, -0.45 * PF, 2, 14, 0.0);
        repeat (2) convert(8, 1'b1, 0.0);

        // a 1 ms excursion to 0.8 pF in the middle of a 10 ms conversion,
        // which clips the integrator and ends inside the span
        model.imbalance = 0.0;
        conv_len        = 12'd1000;
        apply_reset();
        wait_start(16 * SETTLE);
        repeat (2) convert(1000, 1'b0, 0.0);
        convert_pulse(1000, 1'b1, 0.8 * PF, 900, 1100, 0.0);
        repeat (3) convert(1000, 1'b1, 0.0);

        // longest conversion, at full scale and clipped
        model.imbalance = longest[0];
        conv_len        = 12'd4095;
        apply_reset();
        wait_start(16 * SETTLE);
        levels = longest;
        convert_levels(4095, 2);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
