// Well tap, n-well to VPWR and substrate to VGND.
`timescale 1ns / 1ps
module umtess__tap_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VPWR
`endif
);
endmodule
