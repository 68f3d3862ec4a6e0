// ambiedgeio behavioural models (timing lives in the Liberty views)
`timescale 1ns/1ps

// aeio_lsup_x1: o = i, level-shifted from vdd to iovdd
`celldefine
module aeio_lsup_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  i,
    output o
);
`ifdef USE_POWER_PINS
    wire power_good = (iovdd === 1'b1) && (vdd === 1'b1) && (vss === 1'b0);
    assign o = power_good ? i : 1'bx;
`else
    assign o = i;
`endif
endmodule
`endcelldefine
