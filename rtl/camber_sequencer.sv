// camber sequencer

`timescale 1ns / 1ps

module camber_sequencer (
    input  logic       CLK,
    input  logic       PD,
    input  logic       BIT,
    output logic       s1,
    output logic       s2,
    output logic       s3,
    output logic       t13,
    output logic       t23,
    output logic       t1c,
    output logic       in3,
    output logic       rsrc,
    output logic       rsnk,
    output logic       w1,
    output logic       w2,
    output logic       w3,
    output logic       STROBE,
    output logic [9:0] CODE,
    output logic       VALID,
    output logic       READY
);

    localparam int WAKE_CLOCKS = 20;
    localparam int ACQUIRE_CLOCKS = 5;
    localparam int BIT_CYCLES = 10;
    localparam int WIDE_CYCLES = 2;

    typedef enum logic [1:0] {
        ACQUIRE = 2'd0,
        STEP1   = 2'd1,
        STEP2   = 2'd2,
        STEP3   = 2'd3
    } phase_t;

    logic [1:0] release_sync;
    logic       released;
    logic [4:0] wake_count;
    logic [3:0] acquire_count;
    logic [3:0] cycle;
    phase_t     phase;
    logic [8:0] bits_so_far;
    logic       second;
    logic       wide;

    logic       ready_next;
    logic [4:0] wake_count_next;
    logic [3:0] acquire_count_next;
    logic [3:0] cycle_next;
    phase_t     phase_next;
    logic       second_next;
    logic       step_end;
    logic       last_bit;

    // Synchronise power-down release
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign released = release_sync[1];

    // Steps of the first bit cycles take two clocks, for the extra memory capacitance
    assign step_end = (cycle >= 4'(WIDE_CYCLES)) || second;
    assign wide = (phase == ACQUIRE) || (cycle < 4'(WIDE_CYCLES));

    // Compute next state
    always_comb begin
        ready_next = READY;
        wake_count_next = wake_count;
        acquire_count_next = acquire_count;
        cycle_next = cycle;
        phase_next = phase;
        second_next = 1'b0;
        last_bit = 1'b0;

        if (!READY) begin
            if (released) begin
                if (wake_count == 5'(WAKE_CLOCKS - 1)) begin
                    ready_next = 1'b1;
                    phase_next = ACQUIRE;
                    acquire_count_next = '0;
                end else begin
                    wake_count_next = wake_count + 5'd1;
                end
            end
        end else begin
            case (phase)
                ACQUIRE: begin
                    if (acquire_count == 4'(ACQUIRE_CLOCKS - 1)) begin
                        phase_next = STEP1;
                        cycle_next = '0;
                    end else begin
                        acquire_count_next = acquire_count + 4'd1;
                    end
                end
                STEP1: phase_next = STEP2;
                STEP2: begin
                    if (cycle == 4'(BIT_CYCLES - 1)) begin
                        last_bit = 1'b1;
                        phase_next = ACQUIRE;
                        acquire_count_next = '0;
                    end else begin
                        phase_next = STEP3;
                    end
                end
                STEP3: begin
                    phase_next = STEP1;
                    cycle_next = cycle + 4'd1;
                end
            endcase
            if (phase != ACQUIRE && !step_end) begin
                phase_next = phase;
                cycle_next = cycle;
                second_next = 1'b1;
                last_bit = 1'b0;
            end
        end
    end

    // Register state and step enables
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            READY <= 1'b0;
            wake_count <= '0;
            acquire_count <= '0;
            cycle <= '0;
            phase <= ACQUIRE;
            second <= 1'b0;
            {s1, s2, s3} <= 3'b111;
            {t13, t23, t1c, in3, rsrc, rsnk} <= 6'b000000;
        end else begin
            READY <= ready_next;
            wake_count <= wake_count_next;
            acquire_count <= acquire_count_next;
            cycle <= cycle_next;
            phase <= phase_next;
            second <= second_next;

            if (!ready_next) begin
                {s1, s2, s3} <= 3'b111;
                {t13, t23, t1c, in3, rsrc, rsnk} <= 6'b000000;
            end else begin
                s1   <= (phase_next == ACQUIRE) || (phase_next == STEP1);
                s2   <= (phase_next != STEP3);
                s3   <= (phase_next == ACQUIRE) || (phase_next == STEP3);
                t13  <= (phase_next == STEP1) || (phase_next == STEP3);
                t23  <= (phase_next == STEP2) || (phase_next == STEP3);
                t1c  <= (phase_next == STEP2);
                in3  <= (phase_next == ACQUIRE);
                // Take BIT once, on entering step 3; the latch's output is not held through a two-clock step.
                rsnk <= (phase_next == STEP3) && ((phase == STEP3) ? rsnk : BIT);
                rsrc <= (phase_next == STEP3) && ((phase == STEP3) ? rsrc : !BIT);
            end
        end
    end

    // Collect bits and publish the code
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            bits_so_far <= '0;
            CODE <= '0;
            VALID <= 1'b0;
        end else begin
            VALID <= 1'b0;
            if (READY && phase == STEP2 && step_end) begin
                bits_so_far <= {bits_so_far[7:0], BIT};
                if (last_bit) begin
                    CODE <= {bits_so_far, BIT};
                    VALID <= 1'b1;
                end
            end
        end
    end

    // Hold the latch strobe across the rising edge that takes BIT
    always_ff @(negedge CLK or posedge PD) begin
        if (PD) STROBE <= 1'b0;
        else STROBE <= READY && (phase == STEP2) && step_end;
    end

    // Move each copier's capacitor select in the middle of a clock in which that copier samples,
    // so the switch's charge is sampled over
    always_ff @(negedge CLK or posedge PD) begin
        if (PD) {w1, w2, w3} <= 3'b000;
        else begin
            if (s1) w1 <= wide;
            if (s2) w2 <= wide;
            if (s3) w3 <= wide;
        end
    end

endmodule
