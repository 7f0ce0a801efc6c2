// =============================================================================
// hodec_model.sv       HODEC analog core, real-number model
// =============================================================================
// The noise drawn here is an estimate from .noise and kT/C of each block at
// the corner. ngspice has no periodic noise analysis, so the sampled and
// chopped noise is not simulated on transistors.
`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Flicker noise source
// -----------------------------------------------------------------------------
// A sum of first-order processes, one pole a decade from 0.01 Hz to 100 kHz,
// each of variance K ln 10, approximates S(f) = K / f between the poles.
// Poles below 2 kHz move little in a step, so they are drawn every eighth
// step only, which saves most of the run time of the noise.
module model_flicker (
    input  logic step,
    output real  value
);
    localparam int  POLES = 8;
    localparam int  SLOW  = 6;     // poles at 0.01 Hz to 1 kHz
    localparam int  EVERY = 8;
    localparam real PI    = 3.14159265358979;

    real    coefficient = 0.0;
    integer seed;
    real    state [POLES];
    real    decay [POLES];
    real    drive [POLES];
    real    last_time, last_interval, slow_sum;
    int     count;

    initial begin
        for (int k = 0; k < POLES; k++) state[k] = 0.0;
        value         = 0.0;
        slow_sum      = 0.0;
        last_time     = 0.0;
        last_interval = -1.0;
        count         = 0;
    end

    // The steps come at a fixed interval, so the pole factors are computed
    // only when it changes.
    always @(posedge step) begin
        real interval, span;
        interval = ($realtime - last_time) * 1e-9;
        last_time = $realtime;
        if (interval != last_interval) begin
            for (int k = 0; k < POLES; k++) begin
                span     = (k < SLOW) ? EVERY * interval : interval;
                decay[k] = $exp(-2.0 * PI * 0.01 * (10.0 ** k) * span);
                drive[k] = $sqrt((1.0 - decay[k] * decay[k]) * coefficient * $ln(10.0)) * 1e-6;
            end
            last_interval = interval;
        end

        if (count % EVERY == 0) begin
            slow_sum = 0.0;
            for (int k = 0; k < SLOW; k++) begin
                state[k] = decay[k] * state[k] + drive[k] * $dist_normal(seed, 0, 1000000);
                slow_sum = slow_sum + state[k];
            end
        end
        count = count + 1;

        value = slow_sum;
        for (int k = SLOW; k < POLES; k++) begin
            state[k] = decay[k] * state[k] + drive[k] * $dist_normal(seed, 0, 1000000);
            value    = value + state[k];
        end
    end
endmodule

// -----------------------------------------------------------------------------
// Bridge and excitation
// -----------------------------------------------------------------------------
// Charge into INP (and out of INN) at a rising excitation edge, EXP to VREF.
// The sense arms carry C0 + dC/2, the reference arms C0 - dC/2, and the
// offset array takes sign and code times its step. A falling edge moves the
// same charge the other way.
module model_bridge (
    input  logic       offset_sign,
    input  logic [5:0] offset_code,
    input  real        imbalance,
    output real        charge
);
    real vref        = 0.0;
    real offset_step = 0.0;

    assign charge = vref * (imbalance - (offset_sign ? -1.0 : 1.0) * offset_code * offset_step);
endmodule

// -----------------------------------------------------------------------------
// Low-pass noise source
// -----------------------------------------------------------------------------
// White noise of density S (unit^2/Hz) through one pole at corner Hz:
// S(f) = S / (1 + (f / corner)^2), of variance S pi corner / 2, drawn at
// every step.
module model_lowpass (
    input  logic step,
    output real  value
);
    localparam real PI = 3.14159265358979;

    real    density = 0.0;
    real    corner  = 1.0;
    integer seed;
    real    last_time, decay, drive, last_interval;

    initial begin
        value         = 0.0;
        last_time     = 0.0;
        last_interval = -1.0;
    end

    always @(posedge step) begin
        real interval;
        interval = ($realtime - last_time) * 1e-9;
        last_time = $realtime;
        if (interval != last_interval) begin
            decay         = $exp(-2.0 * PI * corner * interval);
            drive         = $sqrt((1.0 - decay * decay) * density * PI * corner / 2.0) * 1e-6;
            last_interval = interval;
        end
        value = decay * value + drive * $dist_normal(seed, 0, 1000000);
    end
endmodule

// -----------------------------------------------------------------------------
// Preamplifier with its gain arrays
// -----------------------------------------------------------------------------
module model_preamp (
    input  logic       prst,
    input  logic       ex,
    input  logic       trp,
    input  logic       trn,
    input  logic [5:0] gain_code,
    input  real        charge,
    output real        vod
);
    real gain_fixed      = 0.0;   // F
    real gain_unit       = 0.0;   // F
    real input_cap       = 0.0;   // F on each input, bridge and pads included
    real open_gain       = 1.0;   // V/V
    real compression     = 0.0;   // open-loop gain lost at 0.23 V a side
    real track_tau       = 1e-9;  // s
    real reset_tau       = 1e-9;  // s
    real offset          = 0.0;   // V, differential output
    real noise           = 0.0;   // V rms, differential output, sampled
    real reset_noise     = 0.0;   // V rms, differential output
    integer seed;

    real start, target, edge_time, reset_time, held, feedback, loop_gain, swing;

    initial begin
        vod       = 0.0;
        start     = 0.0;
        target    = 0.0;
        held      = 0.0;
        edge_time = 0.0;
    end

    function real settled(input real now);
        return target + (start - target) * $exp(-(now - edge_time) * 1e-9 / track_tau);
    endfunction

    // Reset
    always @(posedge prst) begin
        held       = settled($realtime);
        reset_time = $realtime;
    end

    always @(negedge prst) begin
        start  = offset + held * $exp(-($realtime - reset_time) * 1e-9 / reset_tau)
               + reset_noise * $dist_normal(seed, 0, 1000000) * 1e-6;
        target = start;
    end

    // Excitation edge, closed-loop step with finite and compressed gain
    always @(ex) begin
        real cg, ideal;
        cg        = gain_fixed + gain_code * gain_unit;
        feedback  = cg / (cg + input_cap);
        ideal     = (ex ? 2.0 : -2.0) * charge / cg;
        swing     = ideal / 2.0 / 0.23;
        loop_gain = open_gain * (1.0 - compression * swing * swing) * feedback;
        start     = settled($realtime);
        target    = offset + ideal / (1.0 + 1.0 / loop_gain);
        edge_time = $realtime;
    end

    // Output at the end of tracking
    always @(negedge trp or negedge trn) begin
        vod = settled($realtime) + noise * $dist_normal(seed, 0, 1000000) * 1e-6;
    end
endmodule

// -----------------------------------------------------------------------------
// Demodulator
// -----------------------------------------------------------------------------
// The sample is taken 1 ps after the end of tracking, so that the preamplifier
// output of the same edge is already updated.
module model_demod (
    input  logic trp,
    input  logic trn,
    input  real  vod,
    output real  sample
);
    real capacitor = 0.0;   // F
    real noise     = 0.0;   // V rms across Cs, track and dump
    integer seed;

    logic polarity;

    initial sample = 0.0;

    always @(posedge trp) polarity = 1'b1;
    always @(posedge trn) polarity = 1'b0;

    always @(negedge trp or negedge trn) begin
        #0.001;
        sample = (polarity ? vod : -vod) + noise * $dist_normal(seed, 0, 1000000) * 1e-6;
    end
endmodule

// -----------------------------------------------------------------------------
// Slope DAC
// -----------------------------------------------------------------------------
// Current into VX while up (integrator falls) and out of VX while dn.
//
// Noise, each term from .noise of slope_dac at the corner:
//   up pulse    i = Iup (1 + c) + fu + wu
//   down pulse  i = Idn (1 + c) + fd + wd
// fu, fd: flicker of each source's own devices (the up source's PMOS stack;
//         the down sink's PMOS stack and its NMOS mirror), independent.
// wu, wd: white noise of each source's own devices, one draw a pulse.
// c:      the reference loop's share (its amplifier, mirror and the
//         switched-capacitor resistor), which both sources mirror through
//         their common gate: a relative change of both currents, its thermal
//         part low-passed at the loop's noise bandwidth and the flicker of its
//         devices that are not chopped. Above that bandwidth the loop adds
//         almost nothing to the sources' own white noise, so no draw a pulse.
// The count is the input charge over the DAC charge of a decision, so a
// term common to both sources scales the count (a gain noise, nil at zero
// input), while each source's own terms add charge: a decision's charge
// error is the integral of i over its pulse, and a white density S (A^2/Hz,
// one-sided) over a pulse of length T gives a charge variance S T / 2, drawn
// here as a constant of variance S / (2 T) held for the pulse.
//
// Every pulse gets its own draw, also inside a run of equal decisions where up
// or dn stays high. A pulse starts at the falling edge of stb, so the noise is
// drawn again 1 ps after it unless up or dn changed at that edge.
module model_slope_dac (
    input  logic up,
    input  logic dn,
    input  logic dmp,
    input  logic stb,
    output real  current
);
    real up_current         = 0.0;   // A
    real down_current       = 0.0;   // A
    real up_noise_density   = 0.0;   // A^2/Hz, white, up source's own devices
    real down_noise_density = 0.0;   // A^2/Hz, white, down sink's own devices
    integer seed;

    real period, strobe_time, change_time;
    real up_flicker, down_flicker, loop_flicker, loop_thermal;

    model_flicker up_source   (.step(dmp), .value(up_flicker));
    model_flicker down_source (.step(dmp), .value(down_flicker));
    model_flicker loop_source (.step(dmp), .value(loop_flicker));    // A on the up current
    model_lowpass loop_band   (.step(dmp), .value(loop_thermal));    // A on the up current

    initial begin
        current     = 0.0;
        period      = 625.0;
        strobe_time = -1.0e12;
        change_time = -1.0;
    end

    // stb is unknown until the logic's first clock, and an edge to X counts as
    // posedge. Taken as a strobe it gave a period of half a clock.
    always @(posedge stb) begin
        if (stb === 1'b1) begin
            if ($realtime - strobe_time < 2.0 * period && $realtime > strobe_time) period = $realtime - strobe_time;
            strobe_time = $realtime;
        end
    end

    function automatic real pulse_noise(input real density);
        return $sqrt(density / (2.0 * period * 1e-9)) * $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    // the loop's share as a relative change of both currents
    function automatic real common;
        if (up_current <= 0.0) return 0.0;
        return (loop_flicker + loop_thermal) / up_current;
    endfunction

    task draw;
        if (up)
            current = up_current * (1.0 + common()) + up_flicker + pulse_noise(up_noise_density);
        else if (dn)
            current = -(down_current * (1.0 + common()) + down_flicker + pulse_noise(down_noise_density));
        else
            current = 0.0;
    endtask

    always @(up or dn) begin
        change_time = $realtime;
        draw();
    end

    always @(negedge stb) begin
        #0.001;
        if ((up || dn) && $realtime - change_time > 0.0015) draw();
    end
endmodule

// -----------------------------------------------------------------------------
// Integrator
// -----------------------------------------------------------------------------
// charge is what entered VX since the reset. The output follows
// u = (Cint Vos - q) / (Cint (1 + 1/A) + Cx / A) until it clips, after which
// the excess charge lifts VX, so the dumps shrink and nothing is lost.
module model_integrator (
    input  logic irst,
    input  logic dmp,
    input  logic stb,
    input  real  sample,
    input  real  current,
    output real  vint
);
    real capacitor      = 0.0;   // F, Cint
    real node_cap       = 0.0;   // F, on VX besides Cint and Cs
    real sample_cap     = 0.0;   // F, Cs
    real open_gain      = 1.0;   // V/V
    real offset         = 0.0;   // V, at the input
    real common_mode    = 0.9;   // V
    real swing_low      = 0.0;   // V
    real swing_high     = 1.8;   // V
    real noise          = 0.0;   // V rms at the input, sampled in a dump
    integer seed;

    real charge, flow, flow_time, output_swing, input_error, flicker_value, share;
    logic clipped;

    model_flicker input_flicker (.step(dmp), .value(flicker_value));

    initial begin
        charge    = 0.0;
        flow      = 0.0;
        flow_time = 0.0;
        vint      = common_mode;
    end

    task settle_output;
        real linear;
        linear = (capacitor * offset - charge) / (capacitor * (1.0 + 1.0 / open_gain) + node_cap / open_gain);
        clipped = 1'b0;
        output_swing = linear;
        if (common_mode + linear > swing_high) begin
            output_swing = swing_high - common_mode;
            clipped = 1'b1;
        end else if (common_mode + linear < swing_low) begin
            output_swing = swing_low - common_mode;
            clipped = 1'b1;
        end
        if (clipped)
            input_error = (charge + node_cap * offset + capacitor * output_swing) / (capacitor + node_cap);
        else
            input_error = offset - output_swing / open_gain;
        vint = common_mode + output_swing;
    endtask

    task absorb_current;
        if (!irst) charge = charge + flow * ($realtime - flow_time) * 1e-9;
        flow_time = $realtime;
    endtask

    // Reset
    always @(irst) begin
        absorb_current();
        if (irst) charge = 0.0;
        settle_output();
    end

    // Slope current
    always @(current) begin
        absorb_current();
        flow = current;
        settle_output();
    end

    // Dump of Cs
    always @(posedge dmp) begin
        real error;
        absorb_current();
        if (!irst) begin
            settle_output();
            error = input_error + noise * $dist_normal(seed, 0, 1000000) * 1e-6 + flicker_value;
            if (clipped)
                share = (capacitor + node_cap) / (capacitor + node_cap + sample_cap);
            else
                share = 1.0 / (1.0 + sample_cap / (open_gain * capacitor));
            charge = charge + sample_cap * (sample - error) * share;
        end
        settle_output();
    end

    // Output at the strobe
    always @(posedge stb) begin
        absorb_current();
        settle_output();
    end
endmodule

// -----------------------------------------------------------------------------
// Comparator
// -----------------------------------------------------------------------------
// Decides 1 ps after the strobe edge, once the integrator output is brought
// up to that instant.
module model_comparator (
    input  logic stb,
    input  real  vint,
    output logic cmp
);
    real offset      = 0.0;   // V, trip point above VCM
    real common_mode = 0.9;   // V

    initial cmp = 1'b0;

    always @(posedge stb) begin
        #0.001;
        cmp = (vint - common_mode > offset);
    end
endmodule

// -----------------------------------------------------------------------------
// Analog core
// -----------------------------------------------------------------------------
module hodec_model (
    input  logic       prst, ex, trp, trn, dmp, up, dn, stb, irst,
    input  logic       offset_sign,
    input  logic [5:0] offset_code,
    input  logic [5:0] gain_code,
    output logic       cmp
);
    real imbalance;   // bridge dC in farads, set by the testbench
    real vint;        // integrator output, V

    real charge, vod, sample, current;

    model_bridge     bridge     (.offset_sign(offset_sign), .offset_code(offset_code),
                                 .imbalance(imbalance), .charge(charge));
    model_preamp     preamp     (.prst(prst), .ex(ex), .trp(trp), .trn(trn), .gain_code(gain_code),
                                 .charge(charge), .vod(vod));
    model_demod      demod      (.trp(trp), .trn(trn), .vod(vod), .sample(sample));
    model_slope_dac  slope_dac  (.up(up), .dn(dn), .dmp(dmp), .stb(stb), .current(current));
    model_integrator integrator (.irst(irst), .dmp(dmp), .stb(stb), .sample(sample), .current(current),
                                 .vint(vint));
    model_comparator comparator (.stb(stb), .vint(vint), .cmp(cmp));

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    localparam int ENTRIES = 33;

    string          path;
    integer         file, seed, noise_on, parsed;
    logic [ENTRIES-1:0] found;
    reg [8*200-1:0] line;
    reg [8*64-1:0]  name, rest;
    real            value;

    function automatic logic [8*64-1:0] name_of(input int index);
        case (index)
            0 : return "vref";
            1 : return "offset_step";
            2 : return "gain_capacitor_fixed";
            3 : return "gain_capacitor_unit";
            4 : return "preamp_input_capacitance";
            5 : return "preamp_open_gain";
            6 : return "preamp_compression";
            7 : return "preamp_track_time_constant";
            8 : return "preamp_reset_time_constant";
            9 : return "preamp_offset";
            10: return "preamp_noise";
            11: return "preamp_reset_noise";
            12: return "demod_capacitor";
            13: return "demod_noise";
            14: return "dac_up_current";
            15: return "dac_down_current";
            16: return "dac_up_noise_density";
            17: return "dac_down_noise_density";
            18: return "integrator_capacitor";
            19: return "integrator_node_capacitance";
            20: return "integrator_open_gain";
            21: return "integrator_offset";
            22: return "integrator_swing_low";
            23: return "integrator_swing_high";
            24: return "integrator_noise";
            25: return "integrator_flicker";
            26: return "comparator_offset";
            27: return "common_mode";
            28: return "dac_up_flicker";
            29: return "dac_down_flicker";
            30: return "dac_loop_noise_density";
            31: return "dac_loop_bandwidth";
            32: return "dac_loop_flicker";
            default: return "";
        endcase
    endfunction

    function automatic int entry(input reg [8*64-1:0] key);
        for (int k = 0; k < ENTRIES; k++)
            if (key == name_of(k)) return k;
        return -1;
    endfunction

    task automatic assign_entry(input int index, input real number);
        case (index)
            0:  bridge.vref                  = number;
            1:  bridge.offset_step           = number;
            2:  preamp.gain_fixed            = number;
            3:  preamp.gain_unit             = number;
            4:  preamp.input_cap             = number;
            5:  preamp.open_gain             = number;
            6:  preamp.compression           = number;
            7:  preamp.track_tau             = number;
            8:  preamp.reset_tau             = number;
            9:  preamp.offset                = number;
            10: preamp.noise                 = number;
            11: preamp.reset_noise           = number;
            12: begin
                    demod.capacitor          = number;
                    integrator.sample_cap    = number;
                end
            13: demod.noise                  = number;
            14: slope_dac.up_current         = number;
            15: slope_dac.down_current       = number;
            16: slope_dac.up_noise_density   = number;
            17: slope_dac.down_noise_density = number;
            18: integrator.capacitor         = number;
            19: integrator.node_cap          = number;
            20: integrator.open_gain         = number;
            21: integrator.offset            = number;
            22: integrator.swing_low         = number;
            23: integrator.swing_high        = number;
            24: integrator.noise             = number;
            25: integrator.input_flicker.coefficient = number;
            26: comparator.offset            = number;
            27: begin
                    integrator.common_mode   = number;
                    comparator.common_mode   = number;
                end
            28: slope_dac.up_source.coefficient   = number;
            29: slope_dac.down_source.coefficient = number;
            30: slope_dac.loop_band.density       = number;
            31: slope_dac.loop_band.corner        = number;
            32: slope_dac.loop_source.coefficient = number;
        endcase
    endtask

    // Noise off scales every noise entry to zero.
    function automatic bit is_noise(input int index);
        case (index)
            10, 11, 13, 16, 17, 24, 25, 28, 29, 30, 32: return 1'b1;
            default:                                return 1'b0;
        endcase
    endfunction

    initial begin
        imbalance = 0.0;
        found     = '0;

        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        if (!$value$plusargs("model_noise=%d", noise_on)) noise_on = 1;
        preamp.seed                     = 1000 * seed + 1;
        demod.seed                      = 1000 * seed + 2;
        slope_dac.seed                  = 1000 * seed + 3;
        integrator.seed                 = 1000 * seed + 4;
        slope_dac.up_source.seed        = 1000 * seed + 5;
        slope_dac.down_source.seed      = 1000 * seed + 6;
        integrator.input_flicker.seed   = 1000 * seed + 7;
        slope_dac.loop_source.seed      = 1000 * seed + 8;
        slope_dac.loop_band.seed        = 1000 * seed + 9;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "hodec_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hodec_model: cannot open %0s", path);

        while ($fgets(line, file)) begin
            name   = 0;
            rest   = 0;
            parsed = $sscanf(line, "%s = %f %s", name, value, rest);
            if (parsed <= 0 || starts_with_hash(name)) continue;
            if (parsed < 2 || (parsed == 3 && !starts_with_hash(rest)))
                $fatal(1, "hodec_model: unparsed line in %0s: %0s", path, line);
            if (entry(name) < 0)
                $fatal(1, "hodec_model: unknown parameter %0s in %0s", name, path);
            found[entry(name)] = 1'b1;
            assign_entry(entry(name), (noise_on == 0 && is_noise(entry(name))) ? 0.0 : value);
        end
        $fclose(file);

        for (int k = 0; k < ENTRIES; k++)
            if (!found[k]) $fatal(1, "hodec_model: parameter %0s missing from %0s", name_of(k), path);
    end

    // A right-justified token starts with '#' when its first nonzero byte is one.
    function automatic bit starts_with_hash(input reg [8*64-1:0] token);
        for (int k = 63; k >= 0; k--)
            if (token[8*k +: 8] != 0) return token[8*k +: 8] == "#";
        return 1'b0;
    endfunction
endmodule
