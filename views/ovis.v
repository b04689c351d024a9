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
        (C0 => Y) = (0.1787717000, 0.0886234900);
        (C1 => Y) = (0.1198432000, 0.1025743000);
        (CIN => Y) = (0.1647539000, 0.1037908000);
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
        (C0 => Y) = (0.1386650000, 0.0740765200);
        (C1 => Y) = (0.1045050000, 0.0857610900);
        (CIN => Y) = (0.1265484000, 0.0857626800);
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
        (C0 => Y) = (0.1165427000, 0.0636140500);
        (C1 => Y) = (0.0888510500, 0.0704512000);
        (CIN => Y) = (0.1041763000, 0.0679738000);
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
        (C0 => Y) = (0.1798607000, 0.1152159000);
        (C1 => Y) = (0.1290536000, 0.1208576000);
        (CIN => Y) = (0.1645889000, 0.1030611000);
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
        (C0 => Y) = (0.1394021000, 0.0969744300);
        (C1 => Y) = (0.1144072000, 0.1048318000);
        (CIN => Y) = (0.1263463000, 0.0848811300);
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
        (C0 => Y) = (0.1145748000, 0.0817383400);
        (C1 => Y) = (0.1000292000, 0.0907369600);
        (CIN => Y) = (0.1025439000, 0.0679359300);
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
        (G => Y) = (0.2120862000, 0.0958402300);
        (P => Y) = (0.1861107000, 0.1037262000);
        (CI => Y) = (0.1627854000, 0.1036604000);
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
        (G => Y) = (0.1747554000, 0.0855529600);
        (P => Y) = (0.1491806000, 0.0856273700);
        (CI => Y) = (0.1262377000, 0.0846219700);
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
        (G => Y) = (0.1455456000, 0.0749956800);
        (P => Y) = (0.1199127000, 0.0730875500);
        (CI => Y) = (0.1087230000, 0.0711881600);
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
