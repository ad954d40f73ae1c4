// ============================================================================
// gwalt_ctrl.sv   trim code register
// ============================================================================

module gwalt_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim,
    input  logic       trim_load,
    output logic [4:0] code
);

    localparam logic [4:0] CODE_CENTRE = 5'd16;

    // first edge after reset
    logic loaded;

    // A reset returns to the centre code, and the first edge after it loads
    // TRIM again, so a trimmed part never runs at 16 once clocked.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= CODE_CENTRE;
            loaded <= 1'b0;
        end else begin
            if (trim_load || !loaded)
                code <= trim;
            loaded <= 1'b1;
        end
    end

endmodule
