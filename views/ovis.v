// OVIS cell models. Generated; do not edit.
// Path delays: ovis__tt_025C_1v80, middle table point (middle input slew, middle load).
`timescale 1ns / 1ps

module ovis_csc0_1 (C0, C1, CIN, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input C0;
    input C1;
    input CIN;
    output Y;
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
        (C0 => Y) = (0.1792448000, 0.0886247300);
        (C1 => Y) = (0.1197928000, 0.1025063000);
        (CIN => Y) = (0.1649994000, 0.1037888000);
    endspecify
endmodule

module ovis_csc0_2 (C0, C1, CIN, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input C0;
    input C1;
    input CIN;
    output Y;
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
        (C0 => Y) = (0.1525272000, 0.0781246300);
        (C1 => Y) = (0.1060883000, 0.0874136800);
        (CIN => Y) = (0.1342011000, 0.0874770500);
    endspecify
endmodule

module ovis_csc0_4 (C0, C1, CIN, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input C0;
    input C1;
    input CIN;
    output Y;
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
        (C0 => Y) = (0.1160737000, 0.0633139100);
        (C1 => Y) = (0.0886412800, 0.0702705700);
        (CIN => Y) = (0.1038271000, 0.0676763000);
    endspecify
endmodule

module ovis_fa_1 (A, B, CIN, COUT, SUM
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input B;
    input CIN;
    output COUT;
    output SUM;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    wire COUT_int;
    assign COUT_int = (A & B) | (CIN & (A | B));
    buf (COUT, COUT_int);
    wire SUM_int;
    assign SUM_int = (A ^ B) ^ CIN;
    buf (SUM, SUM_int);
    specify
        (A => COUT) = (0.2144327000, 0.2440555000);
        (B => COUT) = (0.2215315000, 0.2336099000);
        (CIN => COUT) = (0.1925986000, 0.2228739000);
        (A => SUM) = (0.3603924000, 0.3881362000);
        (B => SUM) = (0.3468678000, 0.3938162000);
        (CIN => SUM) = (0.3299878000, 0.3797482000);
    endspecify
endmodule

module ovis_fa_2 (A, B, CIN, COUT, SUM
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input B;
    input CIN;
    output COUT;
    output SUM;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    wire COUT_int;
    assign COUT_int = (A & B) | (CIN & (A | B));
    buf (COUT, COUT_int);
    wire SUM_int;
    assign SUM_int = (A ^ B) ^ CIN;
    buf (SUM, SUM_int);
    specify
        (A => COUT) = (0.2152107000, 0.2601082000);
        (B => COUT) = (0.2227356000, 0.2493595000);
        (CIN => COUT) = (0.1893362000, 0.2391851000);
        (A => SUM) = (0.4239683000, 0.4667150000);
        (B => SUM) = (0.4135015000, 0.4790654000);
        (CIN => SUM) = (0.3939351000, 0.4653261000);
    endspecify
endmodule

module ovis_fa_4 (A, B, CIN, COUT, SUM
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    input B;
    input CIN;
    output COUT;
    output SUM;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    wire COUT_int;
    assign COUT_int = (A & B) | (CIN & (A | B));
    buf (COUT, COUT_int);
    wire SUM_int;
    assign SUM_int = (A ^ B) ^ CIN;
    buf (SUM, SUM_int);
    specify
        (A => COUT) = (0.2486570000, 0.3156260000);
        (B => COUT) = (0.2566947000, 0.3027495000);
        (CIN => COUT) = (0.2163881000, 0.2953029000);
        (A => SUM) = (0.5660958000, 0.6519764000);
        (B => SUM) = (0.5572553000, 0.6592699000);
        (CIN => SUM) = (0.5369287000, 0.6429924000);
    endspecify
endmodule

module ovis_xgate_1 (C0, C1, CIN, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input C0;
    input C1;
    input CIN;
    output Y;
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
        (C0 => Y) = (0.1803379000, 0.1153274000);
        (C1 => Y) = (0.1289355000, 0.1208386000);
        (CIN => Y) = (0.1647950000, 0.1030720000);
    endspecify
endmodule

module ovis_xgate_2 (C0, C1, CIN, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input C0;
    input C1;
    input CIN;
    output Y;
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
        (C0 => Y) = (0.1430733000, 0.0975825700);
        (C1 => Y) = (0.1117754000, 0.1058210000);
        (CIN => Y) = (0.1295781000, 0.0892425700);
    endspecify
endmodule

module ovis_xgate_4 (C0, C1, CIN, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input C0;
    input C1;
    input CIN;
    output Y;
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
        (C0 => Y) = (0.1142870000, 0.0814230200);
        (C1 => Y) = (0.0997523900, 0.0904558000);
        (CIN => Y) = (0.1023725000, 0.0677302600);
    endspecify
endmodule

module ovis_xgatec_1 (G, P, CI, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input G;
    input P;
    input CI;
    output Y;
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
        (G => Y) = (0.2124193000, 0.0958360600);
        (P => Y) = (0.1862939000, 0.1036737000);
        (CI => Y) = (0.1629395000, 0.1036571000);
    endspecify
endmodule

module ovis_xgatec_2 (G, P, CI, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input G;
    input P;
    input CI;
    output Y;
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
        (G => Y) = (0.1738326000, 0.0842084600);
        (P => Y) = (0.1481733000, 0.0875640800);
        (CI => Y) = (0.1354083000, 0.0865212000);
    endspecify
endmodule

module ovis_xgatec_4 (G, P, CI, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input G;
    input P;
    input CI;
    output Y;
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
        (G => Y) = (0.1452799000, 0.0747169500);
        (P => Y) = (0.1198245000, 0.0729919500);
        (CI => Y) = (0.1086760000, 0.0711361300);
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
