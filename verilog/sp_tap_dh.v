// sp_tap_dh
`timescale 1ns/10ps
`celldefine
module sp_tap_dh (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDH,
    inout VSS
`endif
);

    specify
    endspecify

endmodule
`endcelldefine
