// sp_lsup_cm_x1
`timescale 1ns/10ps
`celldefine
module sp_lsup_cm_x1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDH,
    inout VSS,
`endif
    input A,
    output X
);

    assign X = A;

    specify
        (A => X) = (0.0, 0.0);
    endspecify

endmodule
`endcelldefine
