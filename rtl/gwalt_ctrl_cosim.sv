// ============================================================================
// gwalt_ctrl_cosim.sv   gwalt_ctrl for ngspice's d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim matches one input and one output vector by position, so the pins
// are packed here in the order that circuits/gwalt_ctrl.spice lists them.
module gwalt_ctrl_cosim (
    input  logic [7:0] pins,
    output logic [4:0] code
);

    gwalt_ctrl register (
        .clk       (pins[7]),
        .rst_n     (pins[6]),
        .trim_load (pins[5]),
        .trim      (pins[4:0]),
        .code      (code)
    );

endmodule
