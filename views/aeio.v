// ambiedgeio behavioural models (timing lives in the Liberty views)
`timescale 1ns/1ps

// aeio_dfft_x1: Q = IQ
`celldefine
module aeio_dfft_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  D,
    input  CLK,
    output Q
);
    reg IQ;   // D captured on both edges of CLK
`ifdef USE_POWER_PINS
    wire power_good = (vdd === 1'b1) && (vss === 1'b0);
    // a cell that loses its supply loses its state
    always @(posedge CLK or negedge CLK or negedge power_good)
        IQ <= power_good ? D : 1'bx;
    assign Q = power_good ? IQ : 1'bx;
`else
    always @(posedge CLK or negedge CLK)
        IQ <= D;
    assign Q = IQ;
`endif
endmodule
`endcelldefine

// aeio_isolo_x1: X = A & !ISO, A level-shifted from iovdd to vdd; ISO = 1 clamps X low
`celldefine
module aeio_isolo_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  A,
    input  ISO,
    output X
);
`ifdef USE_POWER_PINS
    wire power_good = (iovdd === 1'b1) && (vdd === 1'b1) && (vss === 1'b0);
    assign X = power_good ? A & ~ISO : 1'bx;
`else
    assign X = A & ~ISO;
`endif
endmodule
`endcelldefine

// aeio_lsdn_x1: X = A, level-shifted from iovdd to vdd
`celldefine
module aeio_lsdn_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  A,
    output X
);
`ifdef USE_POWER_PINS
    wire power_good = (iovdd === 1'b1) && (vdd === 1'b1) && (vss === 1'b0);
    assign X = power_good ? A : 1'bx;
`else
    assign X = A;
`endif
endmodule
`endcelldefine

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
