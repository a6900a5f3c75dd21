// camber model records

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 100.0;
    localparam real CONVERSION = 40 * PERIOD;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real iin = 0.0;
    real iref = 20e-6;
    logic [9:0] code;
    logic valid, ready;

    string mode, output_path, input_path;
    integer count = 0;
    integer written = 0;
    integer cycles = 1;
    real amplitude = 0.95;
    real span = 1.02;
    real levels [$];
    integer out_file;

    camber_model dut (
        .CLK(clk), .PD(pd), .IIN(iin), .IREF(iref),
        .CODE(code), .VALID(valid), .READY(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Read the record's settings
    initial begin
        real value;
        integer file;

        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=dc|sine|ramp");
        if (!$value$plusargs("codes=%s", output_path)) $fatal(1, "model_tb: no +codes=FILE");
        void'($value$plusargs("iref=%f", iref));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("span=%f", span));

        if (mode == "dc") begin
            if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "model_tb: no +inputs=FILE");
            file = $fopen(input_path, "r");
            if (file == 0) $fatal(1, "model_tb: cannot open %s", input_path);
            while ($fscanf(file, "%f\n", value) == 1) levels.push_back(value);
            $fclose(file);
            count = levels.size();
        end else if (mode != "sine" && mode != "ramp") begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
        if (count < 1) $fatal(1, "model_tb: no conversions asked for");

        out_file = $fopen(output_path, "w");
        if (out_file == 0) $fatal(1, "model_tb: cannot write %s", output_path);
        $display("model_tb: %s record of %0d conversions, IREF %g A", mode, count, iref);

        // Release power-down between clock edges
        #(3 * PERIOD + 30.0) pd = 1'b0;
    end

    // Drive the input of the conversion under way
    // Conversion n acquires from READY + n * 40 clocks; the input is held or moved smoothly across it.
    real start = -1.0;

    always @(posedge ready) start = $realtime;

    always @(posedge clk) begin
        real position;
        integer index;
        if (start >= 0.0) begin
            position = ($realtime - start) / CONVERSION;
            index = $floor(position);
            if (mode == "dc") iin = levels[(index < count) ? index : count - 1];
            else if (mode == "sine") iin = amplitude * iref * $sin(6.283185307179586 * cycles * position / count);
            else iin = span * iref * (2.0 * position / count - 1.0);
        end
    end

    // Write each code as it is published
    always @(posedge clk) begin
        if (valid) begin
            $fdisplay(out_file, "%0d", code);
            written = written + 1;
            if (written % 4096 == 0) $display("model_tb: %0d codes", written);
            if (written == count) begin
                $fclose(out_file);
                $display("model_tb: wrote %0d codes to %s", written, output_path);
                $finish;
            end
        end
    end

endmodule
