// ============================================================================
// gwalt_ctrl_tb.sv   self-checking testbench of the trim register
// ============================================================================

`timescale 1ns / 1ps

module gwalt_ctrl_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] trim;
    logic       trim_load;
    logic [4:0] code;

    int checks   = 0;
    int failures = 0;

    gwalt_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim      (trim),
        .trim_load (trim_load),
        .code      (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks and timing
    // ------------------------------------------------------------------------

    task automatic expect_code(input logic [4:0] expected, input string what);
        checks++;
        if (code !== expected) begin
            failures++;
            $display("FAIL %0t: %s, code %b, expected %b", $time, what, code, expected);
        end
    endtask

    // Inputs change on the falling edge, half a period from the active one.
    task automatic drive(input logic [4:0] value, input logic load);
        @(negedge clk);
        trim      = value;
        trim_load = load;
    endtask

    // Outputs are read a quarter period after the rising edge.
    task automatic edge_passes;
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic reset_part(input int edges);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        expect_code(5'd16, "code during reset, before any edge");
        repeat (edges) begin
            edge_passes();
            expect_code(5'd16, "code during reset, clock running");
        end
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int value;

        $timeformat(-9, 1, " ns", 0);

        // reset to the centre code
        rst_n     = 1'b0;
        trim      = 5'd9;
        trim_load = 1'b0;
        #(PERIOD / 4);
        expect_code(5'd16, "code in reset from time 0");
        repeat (3) begin
            edge_passes();
            expect_code(5'd16, "code during reset, clock running");
        end

        // first edge after release loads TRIM
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        expect_code(5'd16, "code after release, before an edge");
        edge_passes();
        expect_code(5'd9, "first edge after release loads TRIM");

        // TRIM_LOAD low holds the code
        for (value = 0; value < 32; value += 7) begin
            drive(value[4:0], 1'b0);
            edge_passes();
            expect_code(5'd9, "TRIM_LOAD low holds the code while TRIM changes");
        end

        // TRIM_LOAD high loads on every edge
        for (value = 3; value < 32; value += 5) begin
            drive(value[4:0], 1'b1);
            edge_passes();
            expect_code(value[4:0], "TRIM_LOAD high loads on every edge");
        end
        drive(5'd27, 1'b1);
        repeat (3) begin
            edge_passes();
            expect_code(5'd27, "TRIM_LOAD high with TRIM steady");
        end
        drive(5'd4, 1'b0);
        edge_passes();
        expect_code(5'd27, "TRIM_LOAD released before the edge");

        // trimmed part reset with TRIM left at 21
        drive(5'd21, 1'b1);
        edge_passes();
        expect_code(5'd21, "trimmed to 21");
        drive(5'd21, 1'b0);
        reset_part(2);
        #1;
        expect_code(5'd16, "code after release, before an edge");
        edge_passes();
        expect_code(5'd21, "trimmed part back at 21 one edge after reset");
        edge_passes();
        expect_code(5'd21, "trimmed part holds 21");

        // asynchronous reset between edges
        @(posedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        expect_code(5'd16, "asynchronous reset between edges");
        @(negedge clk);
        rst_n = 1'b1;
        edge_passes();
        expect_code(5'd21, "first edge after an asynchronous reset");

        // every code through TRIM_LOAD
        for (value = 0; value < 32; value++) begin
            drive(value[4:0], 1'b1);
            edge_passes();
            expect_code(value[4:0], $sformatf("code %0d loaded with TRIM_LOAD", value));
        end

        // every code through a reset and its first edge
        for (value = 0; value < 32; value++) begin
            drive(value[4:0], 1'b0);
            reset_part(1);
            edge_passes();
            expect_code(value[4:0], $sformatf("code %0d loaded after reset", value));
            drive(~value[4:0], 1'b0);
            edge_passes();
            expect_code(value[4:0], $sformatf("code %0d held", value));
        end

        $display("RESULT checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
