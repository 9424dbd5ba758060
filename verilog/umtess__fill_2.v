// Fill, rails, well and implants only.
`timescale 1ns / 1ps
module umtess__fill_2 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VNB,
    inout wire VPB,
    inout wire VPWR
`endif
);
endmodule
