// ambiedgeio blackbox stubs: ports only (models in the library's .v, timing in its Liberty)

// aeio_dfft_x1: Q = IQ
(* blackbox *)
module aeio_dfft_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  D,
    input  CLK,
    output Q
);
endmodule

// aeio_isolo_x1: X = A & !ISO, A level-shifted from iovdd to vdd; ISO = 1 clamps X low
(* blackbox *)
module aeio_isolo_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  A,
    input  ISO,
    output X
);
endmodule

// aeio_lsdn_x1: X = A, level-shifted from iovdd to vdd
(* blackbox *)
module aeio_lsdn_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  A,
    output X
);
endmodule

// aeio_lsup_x1: o = i, level-shifted from vdd to iovdd
(* blackbox *)
module aeio_lsup_x1 (
`ifdef USE_POWER_PINS
    inout vdd, vss, iovdd, iovss,
`endif
    input  i,
    output o
);
endmodule
