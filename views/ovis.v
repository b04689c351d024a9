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
        (C0 => Y) = (0.1792092000, 0.0886305900);
        (C1 => Y) = (0.1198013000, 0.1025168000);
        (CIN => Y) = (0.1650361000, 0.1037928000);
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
        (C0 => Y) = (0.1525147000, 0.0781240800);
        (C1 => Y) = (0.1060983000, 0.0874161500);
        (CIN => Y) = (0.1342071000, 0.0874765100);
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
        (C0 => Y) = (0.1160720000, 0.0633119200);
        (C1 => Y) = (0.0885738600, 0.0702727400);
        (CIN => Y) = (0.1038270000, 0.0676744700);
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
        (C0 => Y) = (0.1803488000, 0.1153298000);
        (C1 => Y) = (0.1289450000, 0.1208454000);
        (CIN => Y) = (0.1647961000, 0.1030747000);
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
        (C0 => Y) = (0.1430530000, 0.0975878000);
        (C1 => Y) = (0.1117814000, 0.1058268000);
        (CIN => Y) = (0.1296019000, 0.0892514700);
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
        (C0 => Y) = (0.1142848000, 0.0814223100);
        (C1 => Y) = (0.0997137900, 0.0904552500);
        (CIN => Y) = (0.1023919000, 0.0677279700);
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
        (G => Y) = (0.2124005000, 0.0958309400);
        (P => Y) = (0.1863091000, 0.1036777000);
        (CI => Y) = (0.1629314000, 0.1036530000);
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
        (G => Y) = (0.1738469000, 0.0842112500);
        (P => Y) = (0.1481794000, 0.0875656900);
        (CI => Y) = (0.1354142000, 0.0865218100);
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
        (G => Y) = (0.1452572000, 0.0747137200);
        (P => Y) = (0.1198093000, 0.0729837800);
        (CI => Y) = (0.1086264000, 0.0711308800);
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
