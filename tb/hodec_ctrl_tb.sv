// =============================================================================
// hodec_ctrl_tb.sv     self-checking bench of the conversion control
// =============================================================================
`timescale 1ns / 100ps

module hodec_ctrl_tb;

    // -------------------------------------------------------------------------
    // Clock, stimulus and device under test
    // -------------------------------------------------------------------------
    localparam real PERIOD  = 625.0;
    localparam int  SETTLE  = 8;       // chop periods before the first count
    localparam int  TIMEOUT = 2000000; // clocks

    logic               clk = 1'b0;
    logic               rst_n;
    logic               cmp = 1'b0;
    logic        [11:0] conv_len = 12'd4;
    logic               prst, ex, trp, trn, dmp, up, dn, stb, irst, drdy;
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
        .drdy     (drdy)
    );

    always #(PERIOD / 2) clk = !clk;

    int failures        = 0;
    int unknown_outputs = 0;

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endfunction

    // -------------------------------------------------------------------------
    // Loop model, in DAC steps of charge into the integrator input
    // -------------------------------------------------------------------------
    // The preamplifier output follows the excitation edge (positive in the half
    // period where ex rises), the demodulator multiplies it by its tracking
    // polarity, and the integrator output sits below VCM for positive charge.
    real x      = 0.0;
    real charge = 0.0;
    real sample = 0.0;

    always @(posedge clk or negedge clk) begin
        if (irst)    charge = 0.0;
        else if (up) charge = charge + 0.5;
        else if (dn) charge = charge - 0.5;
    end

    always @(negedge trp) sample = ex ?  x : -x;
    always @(negedge trn) sample = ex ? -x :  x;

    always @(posedge dmp) if (!irst) charge = charge + sample;

    always @(posedge stb) #1 cmp = (charge < 0.0);

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    function automatic logic outputs_unknown();
        return (^{prst, ex, trp, trn, dmp, up, dn, stb, irst, drdy, count, data}) === 1'bx;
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
        if (!irst || up || dn || drdy || count !== 17'sd0 || data !== 30'sd0)
            fail("reset values wrong");
        #(2 * PERIOD);
        @(negedge clk);
        rst_n = 1'b1;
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

    // Waits for the end of one conversion of length chop periods and checks
    // its count against the sum of x and its drdy.
    real window_x = 0.0;

    task automatic check_conversion(int number, int length, logic ready);
        real expected, expected_data, input_x;
        int  pulses;
        input_x       = x;
        pulses        = drdy_pulses;
        expected      = 2.0 * length * x;
        expected_data = 6.0 * length * length * x;
        repeat (16 * length) @(posedge clk);
        @(negedge clk);
        $display("conversion %0d length %0d count %0d expected %0.2f data %0d expected %0.1f error %0.2f drdy %0d",
                 number, length, count, expected, data, expected_data, data - expected_data, drdy);
        if ($itor(count) > expected + 2.0 || $itor(count) < expected - 2.0)
            fail($sformatf("conversion %0d count %0d, expected %0.2f", number, count, expected));

        // data to two decisions at the middle weight, where both of its
        // windows saw the same input
        if (ready && input_x == window_x
                && ($itor(data) > expected_data + 12.0 * length || $itor(data) < expected_data - 12.0 * length))
            fail($sformatf("conversion %0d data %0d, expected %0.1f", number, data, expected_data));
        window_x = input_x;
        if (drdy !== ready)
            fail($sformatf("conversion %0d drdy %0d, expected %0d", number, drdy, ready));
        if (drdy_pulses - pulses != (ready ? 1 : 0))
            fail($sformatf("conversion %0d gave %0d drdy pulses", number, drdy_pulses - pulses));
    endtask

    // -------------------------------------------------------------------------
    // Tests
    // -------------------------------------------------------------------------
    real levels [3] = '{3.84, 0.0, -3.84};

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        #1;
        if (outputs_unknown()) begin
            unknown_outputs++;
            fail("unknown output in reset at power-up");
        end

        // three conversions at each level
        foreach (levels[i]) begin
            x        = levels[i];
            conv_len = 12'd4;
            apply_reset();
            wait_start(16 * SETTLE);
            check_conversion(1, 4, 1'b0);
            check_conversion(2, 4, 1'b0);
            check_conversion(3, 4, 1'b1);
        end

        // full scale at the longest conversion
        x        = 4.8;
        conv_len = 12'd4095;
        apply_reset();
        wait_start(16 * SETTLE);
        check_conversion(1, 4095, 1'b0);

        // The sample tracked in the last half period belongs to the next
        // conversion, so x changes in it.
        fork
            begin
                repeat (16 * 4095 - 4) @(posedge clk);
                x = -4.8;
            end
        join_none
        check_conversion(2, 4095, 1'b0);
        check_conversion(3, 4095, 1'b1);
        check_conversion(4, 4095, 1'b1);

        // change of conv_len, taken at the next boundary
        x        = 2.5;
        conv_len = 12'd4;
        apply_reset();
        wait_start(16 * SETTLE);
        check_conversion(1, 4, 1'b0);
        check_conversion(2, 4, 1'b0);
        check_conversion(3, 4, 1'b1);
        fork
            begin
                repeat (20) @(posedge clk);
                conv_len = 12'd6;
            end
        join_none
        check_conversion(4, 4, 1'b1);
        check_conversion(5, 6, 1'b0);
        check_conversion(6, 6, 1'b0);
        check_conversion(7, 6, 1'b1);

        // conv_len = 0 stops at the boundary and holds the integrator in reset
        fork
            begin
                repeat (20) @(posedge clk);
                conv_len = 12'd0;
            end
        join_none
        check_conversion(8, 6, 1'b1);
        begin
            logic signed [16:0] held;
            int pulses;
            held   = count;
            pulses = drdy_pulses;
            repeat (2) @(posedge clk);
            #1;
            if (!irst) fail("integrator not reset after conv_len = 0");
            repeat (16 * 20) begin
                @(posedge clk);
                if (up || dn || !irst) fail("converting with conv_len = 0");
            end
            if (count !== held || drdy_pulses != pulses) fail("count or drdy moved while stopped");
        end
        x        = -1.7;
        conv_len = 12'd3;
        wait_start(0);
        check_conversion(9, 3, 1'b0);
        check_conversion(10, 3, 1'b0);
        check_conversion(11, 3, 1'b1);
        check_conversion(12, 3, 1'b1);

        // reset in the middle of a conversion
        repeat (37) @(posedge clk);
        apply_reset();
        wait_start(16 * SETTLE);
        check_conversion(1, 3, 1'b0);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "hodec_ctrl_tb failed");
        $finish;
    end

endmodule
