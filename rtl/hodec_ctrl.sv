// =============================================================================
// hodec_ctrl.sv        HODEC conversion control, phases and decision count
// =============================================================================
// Switch phases are the AND of a rising-edge register and its falling-edge
// copy. Each one closes on a falling edge and opens on a rising edge, and
// only one register input of the gate moves on any edge, so it cannot glitch.

module hodec_ctrl (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cmp,
    input  logic        [11:0] conv_len,
    output logic               prst,
    output logic               ex,
    output logic               trp,
    output logic               trn,
    output logic               dmp,
    output logic               up,
    output logic               dn,
    output logic               stb,
    output logic               irst,
    output logic signed [16:0] count,
    output logic signed [29:0] data,
    output logic               drdy,
    output logic               ovr
);

    // -------------------------------------------------------------------------
    // Modes and constants
    // -------------------------------------------------------------------------
    typedef enum logic [1:0] {
        SETTLE = 2'd0,
        RUN    = 2'd1,
        STOP   = 2'd2
    } mode_t;

    localparam logic        [11:0] SETTLE_PERIODS = 12'd8;
    localparam logic signed [29:0] DATA_MAX       = 30'sh1fff_ffff;   // 2^29 - 1
    localparam logic        [4:0]  RUN_LIMIT      = 5'd24;            // decisions one way

    // -------------------------------------------------------------------------
    // Rising-edge state
    // -------------------------------------------------------------------------
    logic        [2:0]  slot;             // clock k within the half period
    logic               half;             // second half of the chop period
    logic        [11:0] periods;          // chop periods done in this mode
    mode_t              mode;
    logic        [11:0] length;           // conv_len taken at the boundary
    logic               negative;         // polarity of the counted conversion
    logic               track_negative;   // polarity of the sample being tracked
    logic signed [16:0] sum;              // dn minus up over the conversion
    logic        [1:0]  skip;             // conversions left before drdy
    logic        [14:0] weight;           // window weight of the next decision
    logic signed [30:0] weighted;         // weighted sum over the conversion
    logic signed [29:0] previous;         // clipped weighted sum, last conversion
    logic        [4:0]  run;              // decisions one way in a row, held at the limit
    logic               run_up;           // direction of that run
    logic               railed;           // the last conversion ended saturated
    logic               over;             // a one-way run reached the limit in this conversion
    logic               over_1, over_2;   // in the conversion before, and the one before that

    logic p_reset, p_dump, p_trp, p_trn, p_irst, n_reset, n_dump, n_trp, n_trn, n_irst;

    // -------------------------------------------------------------------------
    // Events at the coming rising edge
    // -------------------------------------------------------------------------
    logic               half_end, chop_end, last_index, phase_end, last_half_next, rising;
    logic        [11:0] end_index;
    mode_t              mode_next;
    logic signed [16:0] decision, total;
    logic signed [30:0] weighted_total, weighted_signed, pair_sum;
    logic signed [29:0] weighted_clipped;
    logic signed [16:0] count_signed, full_count;
    logic               saturated, over_now;

    assign end_index      = (mode == RUN) ? length - 12'd1 : SETTLE_PERIODS - 12'd1;
    assign last_index     = (periods == end_index);
    assign half_end       = (slot == 3'd7);
    assign chop_end       = half_end && half;
    assign phase_end      = chop_end && last_index && (mode != STOP);
    assign last_half_next = half_end && !half && last_index;

    assign decision = dn ? 17'sd1 : (up ? -17'sd1 : 17'sd0);
    assign total    = sum + decision;

    // The window weight climbs through the first L half periods of the
    // conversion and falls through the last L.
    assign rising          = ({periods, half} < {1'b0, length});
    assign weighted_total  = dn ? weighted + $signed({16'd0, weight})
                           : (up ? weighted - $signed({16'd0, weight}) : weighted);
    assign weighted_signed = negative ? -weighted_total : weighted_total;

    // The sum of the weights, 36 L^2, passes 2^29 at L = 3862, so an overload
    // is clipped and never wraps.
    assign weighted_clipped = (weighted_signed >  DATA_MAX) ?  DATA_MAX
                            : (weighted_signed < -DATA_MAX) ? -DATA_MAX
                            : weighted_signed[29:0];

    assign pair_sum = $signed({previous[29], previous}) + $signed({weighted_clipped[29], weighted_clipped});

    // A conversion that starts with the integrator at its rail spends its
    // first decisions bringing it back, so its count can fall short of full
    // scale. A conversion that ends in a run of 24 decisions one way (four
    // whole samples, which no input inside the span fills) leaves the
    // integrator railed, and the count after it is clipped to 12 L in its
    // own sign.
    //
    // An overload inside a conversion that ends in the span clips the
    // integrator all the same, so a run that reaches the limit at any
    // decision marks the conversion (over). A data word holds its conversion
    // and the one before, and the conversion after an overloaded one starts
    // from where it left the integrator, so ovr is set with the words of an
    // overloaded conversion n and of n + 1 and n + 2.
    assign saturated    = (up == run_up) && (run >= RUN_LIMIT - 5'd1);
    assign over_now     = over || ((up || dn) && saturated);
    assign full_count   = $signed({2'b00, length, 3'b000}) + $signed({3'b000, length, 2'b00});
    assign count_signed = negative ? -total : total;

    // conv_len = 0 ends the running conversion at its boundary and holds the
    // integrator in reset. A nonzero value restarts at a chop period boundary
    // with the settling time, as after reset.
    always_comb begin
        mode_next = mode;
        if (mode == STOP) begin
            if (chop_end && conv_len != 12'd0) mode_next = SETTLE;
        end else if (phase_end) begin
            if (conv_len == 12'd0) mode_next = STOP;
            else                   mode_next = RUN;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer and count
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot           <= 3'd0;
            half           <= 1'b0;
            periods        <= 12'd0;
            mode           <= SETTLE;
            length         <= 12'd0;
            negative       <= 1'b0;
            track_negative <= 1'b0;
            sum            <= 17'sd0;
            count          <= 17'sd0;
            skip           <= 2'd2;
            drdy           <= 1'b0;
            weight         <= 15'd0;
            weighted       <= 31'sd0;
            previous       <= 30'sd0;
            run            <= 5'd0;
            run_up         <= 1'b0;
            railed         <= 1'b0;
            over           <= 1'b0;
            over_1         <= 1'b0;
            over_2         <= 1'b0;
            ovr            <= 1'b0;
            data           <= 30'sd0;
        end else begin
            slot      <= slot + 3'd1;
            mode      <= mode_next;
            drdy      <= 1'b0;

            if (half_end) half <= !half;

            if (mode_next != mode || phase_end) periods <= 12'd0;
            else if (chop_end)                  periods <= periods + 12'd1;

            // The dump of a half period carries the sample tracked in the one
            // before, so the tracking polarity turns one half period ahead of
            // the counting polarity.
            if (mode_next == SETTLE)                  track_negative <= 1'b0;
            else if (mode == RUN && last_half_next)   track_negative <= !negative;

            if (mode == RUN) sum <= total;

            if (mode == RUN && (up || dn)) begin
                if (saturated) over <= 1'b1;
                weighted <= weighted_total;
                weight   <= rising ? weight + 15'd1 : weight - 15'd1;
                run_up   <= up;
                if (up != run_up)          run <= 5'd1;
                else if (run != RUN_LIMIT) run <= run + 5'd1;
            end

            if (mode != RUN) run <= 5'd0;

            if (mode_next == SETTLE)             railed <= 1'b0;
            else if (mode == RUN && phase_end)   railed <= saturated;

            if (mode_next == SETTLE) begin
                over   <= 1'b0;
                over_1 <= 1'b0;
                over_2 <= 1'b0;
                ovr    <= 1'b0;
            end else if (mode == RUN && phase_end) begin
                over   <= 1'b0;
                over_1 <= over_now;
                over_2 <= over_1;
                ovr    <= over_now || over_1 || over_2;
            end

            if (mode == RUN && phase_end) begin
                if (railed) count <= (count_signed < 0) ? -full_count : full_count;
                else        count <= count_signed;
                previous  <= weighted_clipped;
                data      <= pair_sum[30:1];
                drdy      <= (skip == 2'd0);
                if (skip != 2'd0) skip <= skip - 2'd1;
            end

            if (phase_end && mode_next == RUN) begin
                sum      <= 17'sd0;
                weight   <= 15'd0;
                weighted <= 31'sd0;
                length   <= conv_len;
                negative <= (mode == RUN) ? !negative : 1'b0;
                if (mode == SETTLE || conv_len != length) skip <= 2'd2;
            end

            if (mode_next == SETTLE && mode == STOP) begin
                negative <= 1'b0;
                skip     <= 2'd2;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Switch phases, rising-edge halves
    // -------------------------------------------------------------------------
    // Each p_ register holds the value of the coming clock k. The sample
    // polarity is +1 (trp) in the half period where ex rises, times the
    // conversion polarity.
    logic track_window, sample_negative;

    assign track_window    = (slot >= 3'd1) && (slot <= 3'd6);
    assign sample_negative = half ^ track_negative;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_reset <= 1'b0;
            p_dump  <= 1'b0;
            p_trp   <= 1'b0;
            p_trn   <= 1'b0;
            p_irst  <= 1'b1;
        end else begin
            p_reset <= (slot == 3'd7) || (slot == 3'd0);
            p_dump  <= (slot == 3'd7) || (slot == 3'd0);
            p_trp   <= track_window && !sample_negative;
            p_trn   <= track_window &&  sample_negative;

            // Leaving a conversion for STOP, the integrator reset closes one
            // clock late so that it does not share the edge of the dump.
            p_irst  <= (mode != RUN) && (mode_next != RUN);
        end
    end

    // -------------------------------------------------------------------------
    // Falling-edge halves, excitation, steering and strobe enable
    // -------------------------------------------------------------------------
    logic strobe_enable;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_reset       <= 1'b0;
            n_dump        <= 1'b0;
            n_trp         <= 1'b0;
            n_trn         <= 1'b0;
            n_irst        <= 1'b1;
            ex            <= 1'b0;
            up            <= 1'b0;
            dn            <= 1'b0;
            strobe_enable <= 1'b0;
        end else begin
            n_reset <= p_reset;
            n_dump  <= p_dump;
            n_trp   <= p_trp;
            n_trn   <= p_trn;
            n_irst  <= p_irst;

            if (slot == 3'd2) ex <= !half;

            // Decision of the strobe half a clock earlier, held one clock.
            up <= (mode == RUN) && (slot >= 3'd2) &&  cmp;
            dn <= (mode == RUN) && (slot >= 3'd2) && !cmp;

            strobe_enable <= (slot >= 3'd1) && (slot <= 3'd6);
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    assign prst = p_reset & n_reset;
    assign dmp  = p_dump  & n_dump;
    assign trp  = p_trp   & n_trp;
    assign trn  = p_trn   & n_trn;
    assign irst = p_irst  & n_irst;
    assign stb  = clk     & strobe_enable;

endmodule
