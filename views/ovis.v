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
        (C0 => Y) = (0.1791158000, 0.0886138500);
        (C1 => Y) = (0.1197666000, 0.1024875000);
        (CIN => Y) = (0.1649970000, 0.1037694000);
    endspecify
endmodule

module ovis_csc0_2 (Y, C0, C1, CIN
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
        (C0 => Y) = (0.1387393000, 0.0740626900);
        (C1 => Y) = (0.1042440000, 0.0854814000);
        (CIN => Y) = (0.1265357000, 0.0855631500);
    endspecify
endmodule

module ovis_csc0_4 (Y, C0, C1, CIN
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
        (C0 => Y) = (0.1160327000, 0.0632536600);
        (C1 => Y) = (0.0886152600, 0.0702439100);
        (CIN => Y) = (0.1038153000, 0.0677312000);
    endspecify
endmodule

module ovis_xgate_1 (Y, C0, C1, CIN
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
    assign Y_int = !(C1 & (C0 | CIN));
    buf (Y, Y_int);
    specify
        (C0 => Y) = (0.1802943000, 0.1153052000);
        (C1 => Y) = (0.1289255000, 0.1208165000);
        (CIN => Y) = (0.1647778000, 0.1030513000);
    endspecify
endmodule

module ovis_xgate_2 (Y, C0, C1, CIN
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
    assign Y_int = !(C1 & (C0 | CIN));
    buf (Y, Y_int);
    specify
        (C0 => Y) = (0.1395503000, 0.0968787400);
        (C1 => Y) = (0.1140957000, 0.1045417000);
        (CIN => Y) = (0.1263850000, 0.0846930600);
    endspecify
endmodule

module ovis_xgate_4 (Y, C0, C1, CIN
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
    assign Y_int = !(C1 & (C0 | CIN));
    buf (Y, Y_int);
    specify
        (C0 => Y) = (0.1142765000, 0.0814147500);
        (C1 => Y) = (0.0996939000, 0.0904499100);
        (CIN => Y) = (0.1023563000, 0.0677187900);
    endspecify
endmodule

module ovis_xgatec_1 (Y, G, P, CI
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input G;
    input P;
    input CI;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    wire Y_int;
    assign Y_int = !(G | (P & CI));
    buf (Y, Y_int);
    specify
        (G => Y) = (0.2122859000, 0.0958048800);
        (P => Y) = (0.1862483000, 0.1036509000);
        (CI => Y) = (0.1628404000, 0.1036297000);
    endspecify
endmodule

module ovis_xgatec_2 (Y, G, P, CI
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input G;
    input P;
    input CI;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    wire Y_int;
    assign Y_int = !(G | (P & CI));
    buf (Y, Y_int);
    specify
        (G => Y) = (0.1745904000, 0.0852169500);
        (P => Y) = (0.1493038000, 0.0857255200);
        (CI => Y) = (0.1262152000, 0.0846538100);
    endspecify
endmodule

module ovis_xgatec_4 (Y, G, P, CI
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input G;
    input P;
    input CI;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    wire Y_int;
    assign Y_int = !(G | (P & CI));
    buf (Y, Y_int);
    specify
        (G => Y) = (0.1452238000, 0.0747753000);
        (P => Y) = (0.1197939000, 0.0729729300);
        (CI => Y) = (0.1086472000, 0.0711165100);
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
