// camber real-number model

`timescale 1ns / 1ps

module camber_model (
    input  logic       CLK,
    input  logic       PD,
    input  real        IIN,
    input  real        IREF,
    output logic [9:0] CODE,
    output logic       VALID,
    output logic       READY
);

    // Coefficients in amperes and seconds. Every error term is zero by default, which gives the
    // ideal converter; the model bench loads the fitted set from +camber_coefficients=FILE.
    real copier_offset = 0.0;       // o: held minus sampled current at zero
    real copier_gain = 0.0;         // g: relative, odd in the sampled current
    real copier_step = 0.0;         // a: gate step, 1/A, times the sampled current squared
    real copier_wide_offset = 0.0;  // o, g and a with the extra memory capacitance, read at a two-clock window
    real copier_wide_gain = 0.0;
    real copier_wide_step = 0.0;
    real copier_leak = 0.0;         // l0: drift of the held current, A/s
    real copier_leak_slope = 0.0;   // l1: drift per ampere held, 1/s
    real copier_read_time = 92.5e-9;  // t_fit: sample opening to the read that the fit used
    real noise_comparator = 0.0;    // input-referred rms noise of a decision, A
    real comparator_offset = 0.0;   // input sourced into the comparator at which BIT flips
    real source_error = 0.0;        // source against the bench IREF, relative, at zero sampled
    real source_slope = 0.0;        // per ampere that copier 3 samples, as the node moves
    real source_curve = 0.0;        // per ampere squared
    real sink_error = 0.0;          // sink, likewise
    real sink_slope = 0.0;
    real sink_curve = 0.0;
    integer seed = 1;

    // sampled noise variance v0 + v1 x + v2 x^2 (A^2, A, dimensionless), one law for each kind of transfer
    // and the sampler's capacitance state
    localparam int ACQUIRE = 0;
    localparam int STEP_WIDE = 1;
    localparam int STEP_NARROW = 2;
    localparam int STEP3_WIDE = 3;
    localparam int STEP3_NARROW = 4;
    real noise_variance [0:4];
    real noise_slope [0:4];
    real noise_curve [0:4];

    // copier state: held current and the time its sample switch opened
    real held [1:3];
    real opened [1:3];

    // transfer trace from +transfers=FILE, off when the file handle is zero
    integer transfers_file = 0;

    logic s1, s2, s3, t13, t23, t1c, in3, rsrc, rsnk, w1, w2, w3, strobe;
    logic bit_value;

    // steps as they stood in the middle of the clock period
    logic mid_in3, mid_rsrc, mid_rsnk;

    camber_sequencer sequencer (
        .CLK(CLK), .PD(PD), .BIT(bit_value),
        .s1(s1), .s2(s2), .s3(s3), .t13(t13), .t23(t23), .t1c(t1c), .in3(in3),
        .rsrc(rsrc), .rsnk(rsnk), .w1(w1), .w2(w2), .w3(w3), .STROBE(strobe),
        .CODE(CODE), .VALID(VALID), .READY(READY)
    );

    // Load the fitted coefficients
    initial begin : load
        string path;
        logic [8*32:1] name;
        real value;
        integer file, count, loaded;

        if ($value$plusargs("camber_seed=%d", seed)) $display("camber_model: noise seed %0d", seed);
        if ($value$plusargs("camber_coefficients=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "camber_model: cannot open %s", path);
            loaded = 0;
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count == 2) begin
                    set_coefficient(name, value);
                    loaded = loaded + 1;
                end else if (count > 0 || !$feof(file)) begin
                    $fatal(1, "camber_model: unreadable line in %s", path);
                end
            end
            $fclose(file);
            $display("camber_model: loaded %0d coefficients from %s", loaded, path);
        end
        if ($value$plusargs("transfers=%s", path)) begin
            transfers_file = $fopen(path, "w");
            if (transfers_file == 0) $fatal(1, "camber_model: cannot write %s", path);
            $display("camber_model: writing transfers to %s", path);
        end
    end

    // Names arrive right-aligned in a vector, as $fscanf gives them, so they compare with literals.
    task automatic set_coefficient(input logic [8*32:1] name, input real value);
        case (name)
            "copier_offset":         copier_offset = value;
            "copier_gain":           copier_gain = value;
            "copier_step":           copier_step = value;
            "copier_wide_offset":    copier_wide_offset = value;
            "copier_wide_gain":      copier_wide_gain = value;
            "copier_wide_step":      copier_wide_step = value;
            "copier_leak":           copier_leak = value;
            "copier_leak_slope":     copier_leak_slope = value;
            "copier_read_time":      copier_read_time = value;
            "noise_acquire_variance":      noise_variance[ACQUIRE] = value;
            "noise_acquire_slope":         noise_slope[ACQUIRE] = value;
            "noise_acquire_curve":         noise_curve[ACQUIRE] = value;
            "noise_step_wide_variance":    noise_variance[STEP_WIDE] = value;
            "noise_step_wide_slope":       noise_slope[STEP_WIDE] = value;
            "noise_step_wide_curve":       noise_curve[STEP_WIDE] = value;
            "noise_step_narrow_variance":  noise_variance[STEP_NARROW] = value;
            "noise_step_narrow_slope":     noise_slope[STEP_NARROW] = value;
            "noise_step_narrow_curve":     noise_curve[STEP_NARROW] = value;
            "noise_step3_wide_variance":   noise_variance[STEP3_WIDE] = value;
            "noise_step3_wide_slope":      noise_slope[STEP3_WIDE] = value;
            "noise_step3_wide_curve":      noise_curve[STEP3_WIDE] = value;
            "noise_step3_narrow_variance": noise_variance[STEP3_NARROW] = value;
            "noise_step3_narrow_slope":    noise_slope[STEP3_NARROW] = value;
            "noise_step3_narrow_curve":    noise_curve[STEP3_NARROW] = value;
            "noise_comparator":            noise_comparator = value;
            "comparator_offset":     comparator_offset = value;
            "source_error":          source_error = value;
            "source_slope":          source_slope = value;
            "source_curve":          source_curve = value;
            "sink_error":            sink_error = value;
            "sink_slope":            sink_slope = value;
            "sink_curve":            sink_curve = value;
            default: $fatal(1, "camber_model: unknown coefficient %0s", name);
        endcase
    endtask

    // Draw a standard normal number (Box-Muller)
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Held current of copier k now, with its drift since the read that the fit used
    function automatic real now_held(input int k);
        real seconds;
        seconds = $realtime * 1e-9 - opened[k] - copier_read_time;
        return held[k] + (copier_leak + copier_leak_slope * held[k]) * seconds;
    endfunction

    // Copy a sampled current into a held one, with the error and noise laws of this kind of transfer
    //   i_held = (1 + g) x + a x^2 + o + sigma(x) n,  sigma(x)^2 = v0 + v1 x + v2 x^2
    // The sampler's extra capacitance is on in acquisition and in every wide step.
    function automatic real transfer(input real sampled, input int law);
        real variance, gain, step, offset;
        variance = noise_variance[law] + noise_slope[law] * sampled + noise_curve[law] * sampled * sampled;
        if (variance < 0.0) variance = 0.0;
        if (law == STEP_NARROW || law == STEP3_NARROW) begin
            gain = copier_gain;
            step = copier_step;
            offset = copier_offset;
        end else begin
            gain = copier_wide_gain;
            step = copier_wide_step;
            offset = copier_wide_offset;
        end
        return (1.0 + gain) * sampled + step * sampled * sampled + offset + $sqrt(variance) * gaussian();
    endfunction

    // Write one transfer to the trace: time in ns, copier, law, sampled and held currents and the reference in A
    task automatic trace(input int k, input int law, input real sampled, input real supplied);
        string name;
        if (transfers_file == 0) return;
        case (law)
            ACQUIRE:      name = "acquire";
            STEP_WIDE:    name = "step_wide";
            STEP_NARROW:  name = "step_narrow";
            STEP3_WIDE:   name = "step3_wide";
            STEP3_NARROW: name = "step3_narrow";
            default:      $fatal(1, "camber_model: unknown law %0d", law);
        endcase
        $fdisplay(transfers_file, "transfer %.3f %0d %0s %.9e %.9e %.9e", $realtime, k, name, sampled, held[k], supplied);
        $fflush(transfers_file);
    endtask

    // Reference current into copier 3's node while it samples x: sourced positive, sunk negative
    //   I_src = IREF (1 + es + ss x + cs x^2),  I_snk = IREF (1 + ek + sk x + ck x^2)
    function automatic real reference(input real sampled);
        if (mid_rsrc) return (1.0 + source_error + source_slope * sampled + source_curve * sampled * sampled) * IREF;
        if (mid_rsnk) return -(1.0 + sink_error + sink_slope * sampled + sink_curve * sampled * sampled) * IREF;
        return 0.0;
    endfunction

    // Note the steps in the middle of the period, because they change on the edge that opens a copier
    always @(negedge CLK) begin
        {mid_in3, mid_rsrc, mid_rsnk} <= {in3, rsrc, rsnk};
    end

    // Copier 3: the input in acquisition, else the sum of copiers 1 and 2 and the reference
    // Each wk moves only in the middle of a clock in which copier k samples, so it is settled when sk falls.
    always @(negedge s3) begin
        real copies, sampled;
        int law;
        if (mid_in3) begin
            held[3] = transfer(IIN, ACQUIRE);
            trace(3, ACQUIRE, IIN, 0.0);
        end else begin
            copies = -now_held(1) - now_held(2);
            sampled = copies + reference(0.0);
            sampled = copies + reference(sampled);
            law = w3 ? STEP3_WIDE : STEP3_NARROW;
            held[3] = transfer(sampled, law);
            trace(3, law, sampled, sampled - copies);
        end
        opened[3] = $realtime * 1e-9;
    end

    // Copy copier 3's held current into copier k
    task automatic copy_from_three(input int k, input logic wide);
        real sampled;
        int law;
        sampled = -now_held(3);
        law = wide ? STEP_WIDE : STEP_NARROW;
        held[k] = transfer(sampled, law);
        trace(k, law, sampled, 0.0);
        opened[k] = $realtime * 1e-9;
    endtask

    // Copiers 1 and 2 sample from copier 3 in steps 1 and 2
    always @(negedge s1) copy_from_three(1, w1);
    always @(negedge s2) copy_from_three(2, w2);

    // Decide on the current that copier 1 sources into the comparator
    always @(posedge strobe or posedge PD) begin
        if (PD) bit_value <= 1'b0;
        else bit_value <= (-now_held(1) - comparator_offset + noise_comparator * gaussian()) > 0.0;
    end

    // Clear the copiers in power-down
    always @(posedge PD) begin
        for (int k = 1; k <= 3; k++) begin
            held[k] = 0.0;
            opened[k] = $realtime * 1e-9;
        end
    end

    initial begin
        for (int k = 1; k <= 3; k++) begin
            held[k] = 0.0;
            opened[k] = 0.0;
        end
    end

endmodule
