// camber sequencer reset

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int WAKE_EDGES = 22;
    localparam int UNITS = 3;

    logic clk = 1'b0;
    logic pd;
    logic [UNITS-1:0] bits = 3'b10x;

    // every output bit of each sequencer: s1 s2 s3 t13 t23 t1c in3 rsrc rsnk w1 w2 w3 STROBE CODE VALID READY
    localparam int WIDTH = 25;
    wire [WIDTH*UNITS-1:0] outputs;
    wire [UNITS-1:0] ready;

    always #(PERIOD / 2) clk = ~clk;

    // One sequencer for each BIT: unknown, low and high
    for (genvar k = 0; k < UNITS; k++) begin : unit
        camber_sequencer sequencer (
            .CLK(clk), .PD(pd), .BIT(bits[k]),
            .s1(outputs[WIDTH*k+24]), .s2(outputs[WIDTH*k+23]), .s3(outputs[WIDTH*k+22]),
            .t13(outputs[WIDTH*k+21]), .t23(outputs[WIDTH*k+20]), .t1c(outputs[WIDTH*k+19]),
            .in3(outputs[WIDTH*k+18]), .rsrc(outputs[WIDTH*k+17]), .rsnk(outputs[WIDTH*k+16]),
            .w1(outputs[WIDTH*k+15]), .w2(outputs[WIDTH*k+14]), .w3(outputs[WIDTH*k+13]),
            .STROBE(outputs[WIDTH*k+12]), .CODE(outputs[WIDTH*k+2 +: 10]),
            .VALID(outputs[WIDTH*k+1]), .READY(outputs[WIDTH*k])
        );
        assign ready[k] = outputs[WIDTH*k];
    end

    integer unknown [0:UNITS-1];
    integer samples = 0;
    bit started = 1'b0;
    bit [UNITS-1:0] waking = '0;

    function automatic string bit_name(input int k);
        case (k)
            0: return "x";
            1: return "0";
            default: return "1";
        endcase
    endfunction

    // Count unknown output bits while PD is high, and from release until READY
    // Compare each bit with 0 and 1, because in Icarus 13 $isunknown of a bit picked by a computed index
    // in an automatic task returns 1 even for a known bit.
    task automatic sample();
        logic value;
        samples = samples + 1;
        for (int k = 0; k < UNITS; k++)
            if (pd === 1'b1 || waking[k])
                for (int b = 0; b < WIDTH; b++) begin
                    value = outputs[WIDTH*k+b];
                    if (value !== 1'b0 && value !== 1'b1) unknown[k] = unknown[k] + 1;
                end
    endtask

    always @(posedge pd) begin
        started = 1'b1;
        #0.001 sample();
    end

    always @(negedge pd) if (started) waking = '1;

    for (genvar k = 0; k < UNITS; k++) begin : wake
        always @(posedge ready[k]) waking[k] = 1'b0;
    end

    // Sample four times a clock, away from the edges
    initial begin
        #(PERIOD / 8);
        forever begin
            if (started) sample();
            #(PERIOD / 4);
        end
    end

    task automatic report(input string stage);
        $display("logic_reset_tb: %s at %0.1f ns, unknown output bits so far (BIT x, 0, 1): %0d %0d %0d",
                 stage, $realtime, unknown[0], unknown[1], unknown[2]);
    endtask

    initial begin
        integer total;
        for (int k = 0; k < UNITS; k++) unknown[k] = 0;

        // PD rises at time zero, after every process is waiting on it
        #0 pd = 1'b1;
        $display("logic_reset_tb: PD high from time zero, BIT x, 0 and 1 on three sequencers");
        repeat (4) @(posedge clk);
        #(0.3 * PERIOD) pd = 1'b0;
        report("release");

        // through wake-up into the second conversion's bit cycles
        repeat (WAKE_EDGES + 60) @(posedge clk);
        report("conversions running");
        #(0.6 * PERIOD) pd = 1'b1;
        report("PD again in a conversion");
        repeat (3) @(posedge clk);
        #(0.8 * PERIOD) pd = 1'b0;
        report("release");
        repeat (WAKE_EDGES + 5) @(posedge clk);

        for (int k = 0; k < UNITS; k++)
            if (ready[k] !== 1'b1) $display("logic_reset_tb: the sequencer with BIT %s is not READY", bit_name(k));
        report("end");
        $display("logic_reset_tb: %0d samples", samples);
        total = 0;
        for (int k = 0; k < UNITS; k++) total = total + unknown[k];
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

endmodule
