// camber sequencer checks

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 100.0;
    localparam real IREF = 20e-6;
    localparam int WAKE_EDGES = 22;
    localparam int CONVERSION_CLOCKS = 40;
    localparam int ACQUIRE_CLOCKS = 5;
    localparam int WIDE_CYCLES = 2;
    localparam logic [8:0] NOT_READY = 9'b111_000_000;
    localparam int SHOWN = 6;

    // check kinds
    localparam int READY_CHECK = 0;
    localparam int ENABLE_CHECK = 1;
    localparam int OVERLAP_CHECK = 2;
    localparam int REFERENCE_CHECK = 3;
    localparam int INPUT_CHECK = 4;
    localparam int STROBE_CHECK = 5;
    localparam int VALID_CHECK = 6;
    localparam int CODE_CHECK = 7;
    localparam int COUNT_CHECK = 8;
    localparam int EVENT_CHECK = 9;
    localparam int POWER_DOWN_CHECK = 10;
    localparam int CAPACITOR_CHECK = 11;
    localparam int CHECK_KINDS = 12;

    logic clk = 1'b0;
    logic pd = 1'b0;
    real iin = 0.0;
    real iref = IREF;
    logic [9:0] code;
    logic valid, ready;

    camber_model dut (
        .CLK(clk), .PD(pd), .IIN(iin), .IREF(iref),
        .CODE(code), .VALID(valid), .READY(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // sequencer outputs, s1 s2 s3 t13 t23 t1c in3 rsrc rsnk
    wire [8:0] enables = {dut.sequencer.s1, dut.sequencer.s2, dut.sequencer.s3,
                          dut.sequencer.t13, dut.sequencer.t23, dut.sequencer.t1c,
                          dut.sequencer.in3, dut.sequencer.rsrc, dut.sequencer.rsnk};
    wire [2:0] wides = {dut.sequencer.w1, dut.sequencer.w2, dut.sequencer.w3};
    wire strobe = dut.sequencer.STROBE;
    wire comparator_bit = dut.sequencer.BIT;

    integer failures = 0;
    integer checks = 0;
    integer failed [0:CHECK_KINDS-1];

    // The bench keeps its own count of rising edges since PD fell: -1 in power-down, -2 before the first.
    integer edges = -2;
    integer ready_edge = -1;
    integer published = 0;
    integer valid_pulses = 0;
    logic bit_at_edge = 1'b0;
    logic [9:0] taken = '0;
    logic [9:0] last_code;
    logic last_code_known = 1'b0;
    real inputs [$];
    integer expected [$];
    real filler = 0.0;

    real last_rise = -1.0;
    real last_fall = -1.0;
    real last_pd_rise = -1.0;

    initial begin
        for (int k = 0; k < CHECK_KINDS; k++) failed[k] = 0;
    end

    function automatic string check_name(input int kind);
        case (kind)
            READY_CHECK:      return "READY";
            ENABLE_CHECK:     return "step enables";
            OVERLAP_CHECK:    return "switch overlap";
            REFERENCE_CHECK:  return "reference select";
            INPUT_CHECK:      return "input switch";
            STROBE_CHECK:     return "STROBE";
            VALID_CHECK:      return "VALID";
            CODE_CHECK:       return "CODE";
            COUNT_CHECK:      return "conversion count";
            EVENT_CHECK:      return "output timing";
            POWER_DOWN_CHECK: return "power-down";
            CAPACITOR_CHECK:  return "capacitor select";
            default:          return "unknown";
        endcase
    endfunction

    // Count a check, then report it if it failed
    function automatic bit holds(input logic condition);
        checks = checks + 1;
        return condition === 1'b1;
    endfunction

    task automatic fail(input int kind, input string detail);
        failures = failures + 1;
        failed[kind] = failed[kind] + 1;
        if (failed[kind] <= SHOWN) $display("FAIL %s at %0.1f ns: %s", check_name(kind), $realtime, detail);
    endtask

    // Positions count the clocks since READY rose
    function automatic bit is_acquisition(input int p);
        return p >= 0 && p % CONVERSION_CLOCKS < ACQUIRE_CLOCKS;
    endfunction

    // Bit cycles below WIDE_CYCLES take two clocks a step
    function automatic int step_clock(input int p);
        return p % CONVERSION_CLOCKS - ACQUIRE_CLOCKS - 6 * WIDE_CYCLES;
    endfunction

    function automatic int cycle_of(input int p);
        int r;
        if (p < 0 || is_acquisition(p)) return -1;
        r = step_clock(p);
        if (r < 0) return (r + 6 * WIDE_CYCLES) / 6;
        return WIDE_CYCLES + r / 3;
    endfunction

    function automatic int step_of(input int p);
        int r;
        if (p < 0 || is_acquisition(p)) return 0;
        r = step_clock(p);
        if (r < 0) return ((r + 6 * WIDE_CYCLES) % 6) / 2 + 1;
        return r % 3 + 1;
    endfunction

    // the last clock of its step, where a two-clock step changes its enables
    function automatic bit step_ends(input int p);
        int r;
        r = step_clock(p);
        return r >= 0 || (r + 6 * WIDE_CYCLES) % 2 == 1;
    endfunction

    // the extra capacitance on a copier's gates when its sample opens
    function automatic bit wide_at(input int p);
        return is_acquisition(p) || cycle_of(p) < WIDE_CYCLES;
    endfunction

    function automatic string step_name(input int p);
        int q;
        if (p < 0) return "before READY";
        q = p % CONVERSION_CLOCKS;
        if (q < ACQUIRE_CLOCKS)
            return $sformatf("conversion %0d acquisition clock %0d", p / CONVERSION_CLOCKS, q);
        return $sformatf("conversion %0d cycle %0d step %0d", p / CONVERSION_CLOCKS, cycle_of(p), step_of(p));
    endfunction

    function automatic string place(input int p, input bit late);
        string half;
        if (late) half = "second";
        else half = "first";
        return $sformatf("edge %0d after release, %s, %s half", edges, step_name(p), half);
    endfunction

    function automatic logic [8:0] expected_enables(input int p, input logic bit_value);
        if (p < 0) return NOT_READY;
        case (step_of(p))
            0: return 9'b111_000_100;
            1: return 9'b110_100_000;
            2: return 9'b010_011_000;
            default: return 9'b001_110_000 | {7'b0, !bit_value, bit_value};
        endcase
    endfunction

    function automatic string switch_names(input logic [8:0] value);
        string text;
        if ($isunknown(value)) return $sformatf("%b", value);
        text = "";
        if (value[8]) text = {text, " s1"};
        if (value[7]) text = {text, " s2"};
        if (value[6]) text = {text, " s3"};
        if (value[5]) text = {text, " t13"};
        if (value[4]) text = {text, " t23"};
        if (value[3]) text = {text, " t1c"};
        if (value[2]) text = {text, " in3"};
        if (value[1]) text = {text, " rsrc"};
        if (value[0]) text = {text, " rsnk"};
        if (text == "") return "none";
        return text.substr(1, text.len() - 1);
    endfunction

    // Ideal converter
    function automatic int ideal_code(input real current);
        real scaled;
        scaled = 512.0 * (current / IREF + 1.0);
        if (scaled < 0.0) return 0;
        if (scaled >= 1023.0) return 1023;
        return int'($floor(scaled));
    endfunction

    function automatic real centre(input int code_value);
        return IREF * ((code_value + 0.5) / 512.0 - 1.0);
    endfunction

    // Keep a far value on the input outside the sample, so a sample a clock early or late converts wrong
    function automatic real decoy(input real current);
        return (current >= 0.0) ? -0.77 * IREF : 0.77 * IREF;
    endfunction

    // Check one half clock of the registered outputs
    task automatic check_clock(input bit late);
        int p;
        logic s1, s2, s3, t13, t23, t1c, in3, rsrc, rsnk;
        logic [8:0] want;
        logic strobe_wanted, valid_wanted, clean;

        if (edges == -2) return;

        // power-down
        if (edges == -1 || pd) begin
            if (!holds(ready === 1'b0)) fail(READY_CHECK, $sformatf("power-down: READY %b", ready));
            if (!holds(enables === NOT_READY))
                fail(ENABLE_CHECK, $sformatf("power-down: expected %s, got %s",
                                             switch_names(NOT_READY), switch_names(enables)));
            if (!holds(strobe === 1'b0)) fail(STROBE_CHECK, $sformatf("power-down: STROBE %b", strobe));
            if (!holds(wides === 3'b000))
                fail(CAPACITOR_CHECK, $sformatf("power-down: w1 w2 w3 %b", wides));
            if (!holds(valid === 1'b0)) fail(VALID_CHECK, $sformatf("power-down: VALID %b", valid));
            last_code_known = 1'b0;
            return;
        end

        p = edges - WAKE_EDGES;
        want = expected_enables(p, bit_at_edge);
        {s1, s2, s3, t13, t23, t1c, in3, rsrc, rsnk} = enables;

        if (!holds(ready === (p >= 0)))
            fail(READY_CHECK, $sformatf("%s: READY %b", place(p, late), ready));

        // step table
        if (!holds(enables === want))
            fail(ENABLE_CHECK, $sformatf("%s: expected %s, got %s", place(p, late),
                                         switch_names(want), switch_names(enables)));

        // Two switches on one node: a transfer needs exactly one of its copiers sampling.
        clean = !(t13 && t1c)
            && !(in3 && (t13 || t23 || rsrc || rsnk))
            && !(rsrc && rsnk)
            && !(t13 && (s1 == s3))
            && !(t23 && (s2 == s3))
            && !(t1c && s1)
            && !(t13 && t23 && (s1 || s2));
        if (!holds(clean))
            fail(OVERLAP_CHECK, $sformatf("%s: %s", place(p, late), switch_names(enables)));

        // reference in step 3 only, as the registered BIT selects
        if (step_of(p) == 3) begin
            if (!holds({rsrc, rsnk} === {!bit_at_edge, bit_at_edge}))
                fail(REFERENCE_CHECK, $sformatf("%s: BIT %b but rsrc %b rsnk %b", place(p, late),
                                                bit_at_edge, rsrc, rsnk));
        end else begin
            if (!holds({rsrc, rsnk} === 2'b00))
                fail(REFERENCE_CHECK, $sformatf("%s: rsrc %b rsnk %b outside step 3", place(p, late), rsrc, rsnk));
        end

        if (!holds(in3 === is_acquisition(p)))
            fail(INPUT_CHECK, $sformatf("%s: in3 %b", place(p, late), in3));

        // STROBE from the falling edge in the last clock of step 2 to the falling edge after BIT is taken
        if (late) strobe_wanted = step_of(p) == 2 && step_ends(p);
        else strobe_wanted = p >= 1 && step_of(p - 1) == 2 && step_ends(p - 1);
        if (!holds(strobe === strobe_wanted))
            fail(STROBE_CHECK, $sformatf("%s: STROBE %b, expected %b", place(p, late), strobe, strobe_wanted));

        valid_wanted = p >= CONVERSION_CLOCKS && p % CONVERSION_CLOCKS == 0;
        if (!holds(valid === valid_wanted))
            fail(VALID_CHECK, $sformatf("%s: VALID %b, expected %b", place(p, late), valid, valid_wanted));

        if (late) return;

        // CODE moves only with VALID
        if (last_code_known && !holds(code === last_code || valid === 1'b1))
            fail(CODE_CHECK, $sformatf("%s: CODE went from %0d to %0d without VALID", place(p, late),
                                       last_code, code));
        last_code = code;
        last_code_known = 1'b1;

        if (valid === 1'b1) check_code(p / CONVERSION_CLOCKS - 1, place(p, late));
    endtask

    // Compare a published code with the input and with the bits taken at the strobes
    task automatic check_code(input int conversion, input string where);
        published = published + 1;
        if (conversion < 0 || conversion >= expected.size()) begin
            if (!holds(1'b0)) fail(CODE_CHECK, $sformatf("%s: CODE %0d published with no input driven", where, code));
            return;
        end
        if (!holds(code === 10'(expected[conversion])))
            fail(CODE_CHECK, $sformatf("%s: CODE %0d, expected %0d", where, code, expected[conversion]));
        if (!holds(code === taken))
            fail(CODE_CHECK, $sformatf("%s: CODE %0d, the bits at the strobes give %0d", where, code, taken));
    endtask

    // Drive the input for half a clock either side of the sample
    task automatic drive_input();
        int q;
        real value;
        if (edges < WAKE_EDGES || pd) return;
        q = (edges - WAKE_EDGES) % CONVERSION_CLOCKS;
        if (q == ACQUIRE_CLOCKS - 1) begin
            if (inputs.size() > 0) value = inputs.pop_front();
            else value = filler;
            iin = value;
            expected.push_back(ideal_code(value));
        end else if (q == ACQUIRE_CLOCKS) begin
            iin = decoy(iin);
        end
    endtask

    // STROBE at each rising edge, before the registers take it
    always @(posedge clk) begin
        int p;
        logic [8:0] next_enables;
        last_rise = $realtime;
        if (edges >= 0) begin
            p = edges - WAKE_EDGES;
            if (!pd && p >= 0 && step_of(p) == 2 && step_ends(p)) begin
                if (!holds(strobe === 1'b1))
                    fail(STROBE_CHECK, $sformatf("rising edge %0d after release, end of %s: STROBE low where BIT is taken",
                                                 edges + 1, step_name(p)));
                taken = {taken[8:0], comparator_bit};
            end else if (!holds(strobe === 1'b0)) begin
                fail(STROBE_CHECK, $sformatf("rising edge %0d after release, end of %s: STROBE high",
                                             edges + 1, step_name(p)));
            end
            // Each copier opens with the extra capacitance in acquisition and bit cycles 0 and 1 only.
            next_enables = expected_enables(p + 1, comparator_bit);
            if (!pd && p >= 0)
                for (int k = 0; k < 3; k++)
                    if (enables[8 - k] && !next_enables[8 - k]
                        && !holds(wides[2 - k] === wide_at(p)))
                        fail(CAPACITOR_CHECK, $sformatf("rising edge %0d after release, end of %s: copier %0d opens with w%0d %b",
                                                        edges + 1, step_name(p), k + 1, k + 1, wides[2 - k]));
            if (!pd && p >= 0 && step_of(p) == 2 && step_ends(p)) bit_at_edge = comparator_bit;
            edges = edges + 1;
        end
        #(PERIOD / 4) check_clock(1'b0);
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        #(PERIOD / 4);
        check_clock(1'b1);
        drive_input();
    end

    // Power-down clears the bench's count and the cut conversion
    always @(posedge pd) begin
        last_pd_rise = $realtime;
        edges = -1;
        expected.delete();
        published = 0;
        #1;
        if (!holds(ready === 1'b0 && valid === 1'b0 && strobe === 1'b0 && enables === NOT_READY))
            fail(POWER_DOWN_CHECK, $sformatf("1 ns after PD rose: READY %b VALID %b STROBE %b, enables %s",
                                             ready, valid, strobe, switch_names(enables)));
    end

    always @(negedge pd) begin
        edges = 0;
        ready_edge = -1;
        iin = decoy(filler);
    end

    always @(posedge ready) begin
        ready_edge = edges;
        if (!holds(edges == WAKE_EDGES))
            fail(READY_CHECK, $sformatf("READY rose on rising edge %0d after release", edges));
    end

    always @(posedge valid) valid_pulses = valid_pulses + 1;

    // Outputs change only on their own clock edge or when PD rises
    always @(enables)
        if (!holds($realtime == last_rise || $realtime == last_pd_rise))
            fail(EVENT_CHECK, $sformatf("step enables went to %s away from a rising edge", switch_names(enables)));

    always @(code or valid or ready)
        if (!holds($realtime == last_rise || $realtime == last_pd_rise))
            fail(EVENT_CHECK, $sformatf("CODE %0d VALID %b READY %b changed away from a rising edge",
                                        code, valid, ready));

    always @(strobe)
        if (!holds($realtime == last_fall || $realtime == last_pd_rise))
            fail(EVENT_CHECK, $sformatf("STROBE went %b away from a falling edge", strobe));

    // A capacitor select moves only at a falling edge while its copier samples, or when PD rises
    logic [2:0] last_wides = 3'b000;

    always @(wides) begin
        for (int k = 0; k < 3; k++)
            if (wides[2 - k] !== last_wides[2 - k]
                && !holds($realtime == last_pd_rise || ($realtime == last_fall && enables[8 - k] === 1'b1)))
                fail(EVENT_CHECK, $sformatf("w%0d went %b away from a falling edge in a sample of copier %0d",
                                            k + 1, wides[2 - k], k + 1));
        last_wides = wides;
    end

    // Turn the comparator's output over from the end of each strobe to the next, as a latch may once the
    // strobe falls, so a sequencer that reads BIT outside its edge picks the wrong reference.
    logic turned;

    always @(negedge strobe) begin
        if (!pd) begin
            turned = !dut.bit_value;
            force dut.bit_value = turned;
        end
    end

    always @(posedge strobe or posedge pd) release dut.bit_value;

    // Scenario steps
    task automatic power_down();
        @(posedge clk);
        #(0.6 * PERIOD) pd = 1'b1;
    endtask

    // Release PD at an offset from a rising edge, between -PERIOD and PERIOD and never zero
    task automatic release_at(input real offset);
        @(posedge clk);
        #(PERIOD + offset) pd = 1'b0;
    endtask

    // Run from a release until n codes are published, then check their count
    task automatic run_conversions(input int count, input string label);
        int earlier;
        earlier = failures;
        repeat (WAKE_EDGES + count * CONVERSION_CLOCKS + 2) @(posedge clk);
        #(PERIOD / 3);
        if (!holds(published == count))
            fail(COUNT_CHECK, $sformatf("%s: %0d codes published, expected %0d", label, published, count));
        $display("logic_tb: %s: READY on edge %0d, %0d published, %0d new failures",
                 label, ready_edge, published, failures - earlier);
    endtask

    // Wait for a position after READY, then raise PD after the falling edge
    task automatic cut_at(input int p);
        int waited;
        waited = 0;
        while (edges - WAKE_EDGES != p && waited < WAKE_EDGES + p + CONVERSION_CLOCKS) begin
            @(posedge clk);
            #1;
            waited = waited + 1;
        end
        #(0.6 * PERIOD - 1.0) pd = 1'b1;
    endtask

    // Scenarios
    initial begin
        real offsets [$];
        int cuts [$];
        int pulses;
        string label;

        $display("logic_tb: power-down from 1 ns");
        #1 pd = 1'b1;
        repeat (5) @(posedge clk);

        // both signs, the ends, over-range inputs and the inputs after them
        inputs = '{centre(511), centre(512), centre(0), centre(1023), centre(1), centre(1022),
                   centre(341), centre(682), centre(256), centre(767),
                   1.5 * IREF, centre(300), -1.5 * IREF, centre(700),
                   3.0 * IREF, centre(520), -3.0 * IREF, centre(480),
                   1.05 * IREF, centre(100), -1.05 * IREF, centre(900)};
        filler = centre(600);
        $display("logic_tb: %0d known inputs after a release in the middle of a clock", inputs.size());
        release_at(0.3 * PERIOD);
        run_conversions(inputs.size(), "known inputs");

        // every code at its centre, without a power-down between
        for (int c = 0; c < 1024; c++) inputs.push_back(centre(c));
        $display("logic_tb: every code centre from 0 to 1023");
        power_down();
        repeat (2) @(posedge clk);
        release_at(0.3 * PERIOD);
        run_conversions(1024, "every code centre");

        // release at several phases of the clock
        offsets = '{-10.0, -1.0, -0.1, 0.1, 1.0, 10.0, 49.9, 50.1, 75.0};
        foreach (offsets[k]) begin
            power_down();
            repeat (3) @(posedge clk);
            inputs = '{centre(100 + 97 * k), centre(900 - 89 * k)};
            release_at(offsets[k]);
            if (offsets[k] < 0.0) label = $sformatf("release %0.1f ns before a rising edge", -offsets[k]);
            else label = $sformatf("release %0.1f ns after a rising edge", offsets[k]);
            run_conversions(2, label);
        end

        // power-down in the middle of a conversion, then a full conversion
        cuts = '{40, 45, 48, 51, 58, 63, 64, 65, 79};
        foreach (cuts[k]) begin
            power_down();
            repeat (2) @(posedge clk);
            inputs = '{centre(200 + 60 * k), centre(1000 - 70 * k)};
            release_at(0.3 * PERIOD);
            cut_at(cuts[k]);
            pulses = valid_pulses;
            repeat (3) @(posedge clk);
            inputs = '{centre(50 + 130 * k)};
            release_at(0.7 * PERIOD);
            run_conversions(1, $sformatf("power-down at %s, then one conversion", step_name(cuts[k])));
            if (!holds(valid_pulses == pulses + 1))
                fail(COUNT_CHECK, $sformatf("%0d VALID pulses after the power-down at %s, expected 1",
                                            valid_pulses - pulses, step_name(cuts[k])));
        end

        // a power-down pulse shorter than a clock
        power_down();
        repeat (2) @(posedge clk);
        inputs = '{centre(333), centre(444)};
        release_at(0.3 * PERIOD);
        cut_at(70);
        #20 pd = 1'b0;
        inputs = '{centre(777)};
        run_conversions(1, $sformatf("20 ns power-down pulse at %s, then one conversion", step_name(70)));

        for (int k = 0; k < CHECK_KINDS; k++)
            if (failed[k] > 0)
                $display("logic_tb: %0d failed %s checks, %0d shown", failed[k], check_name(k),
                         (failed[k] > SHOWN) ? SHOWN : failed[k]);
        $display("logic_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
