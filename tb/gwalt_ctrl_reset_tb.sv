// ============================================================================
// gwalt_ctrl_reset_tb.sv   unknown outputs of the trim register
// ============================================================================

`timescale 1ns / 1ps

module gwalt_ctrl_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk;
    logic       rst_n;
    logic [4:0] trim;
    logic       trim_load;
    logic [4:0] code;

    int samples = 0;
    int unknown = 0;

    gwalt_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim      (trim),
        .trim_load (trim_load),
        .code      (code)
    );

    // Each bit that is not 0 or 1 counts once per sample.
    task automatic sample(input string when);
        int bit_index;
        samples++;
        for (bit_index = 0; bit_index < 5; bit_index++) begin
            if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN %0t: code[%0d] = %b, %s", $time, bit_index,
                         code[bit_index], when);
            end
        end
    endtask

    initial begin
        int step;

        $timeformat(-9, 1, " ns", 0);

        // reset from time 0 with the other inputs unknown
        rst_n     = 1'b0;
        clk       = 1'bx;
        trim      = 5'bx;
        trim_load = 1'bx;
        #(PERIOD / 4);
        sample("reset, clock unknown");

        clk = 1'b0;
        for (step = 0; step < 4; step++) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) sample("reset, clock running, inputs unknown");
            #(PERIOD / 4) clk = 1'b0;
        end

        // known inputs, then release
        trim      = 5'd21;
        trim_load = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4) sample("released, before an edge");

        for (step = 0; step < 8; step++) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) sample("edges after release");
            #(PERIOD / 4) clk = 1'b0;
            trim      = 5'(step * 11);
            trim_load = step[0];
        end

        $display("RESULT samples %0d unknown_bits %0d", samples, unknown);
        $finish;
    end

endmodule
