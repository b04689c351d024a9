// OVIS cell models. Generated; do not edit.
// Path delays: ovis__tt_025C_1v80, middle table point (middle input slew, middle load).
`timescale 1ns / 1ps

module ovis_csc0_1 (Y, C0, C1, CIN
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input C0;
    input C1;
    input CIN;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    wire Y_int;
    // never: C0 & !C1 -> X (both networks conduct)
    assign Y_int = ((C0 & !C1)) ? 1'bx : (!(C0 | (C1 & CIN)));
    buf (Y, Y_int);
    specify
        (C0 => Y) = (0.1788631000, 0.0886295000);
        (C1 => Y) = (0.1197574000, 0.1025159000);
        (CIN => Y) = (0.1643372000, 0.1035865000);
    endspecify
endmodule

module ovis_fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
endmodule

module ovis_tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
endmodule
