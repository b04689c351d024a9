// Hand-written: a ripple chain of 24 ovis_csc0_1 (carry-skip C0 cells).
// Instance k: C0=c0[k], C1=c1[k], CIN = Y of instance k-1 (first from cin), last Y to cout.
// Signal ports only; power pins are connected by OpenROAD's global connections.
module csc0_chain (cin, c0, c1, cout);
  input cin;
  input [23:0] c0;
  input [23:0] c1;
  output cout;
  wire [22:0] y;

  ovis_csc0_1 u0 (.C0(c0[0]), .C1(c1[0]), .CIN(cin), .Y(y[0]));
  ovis_csc0_1 u1 (.C0(c0[1]), .C1(c1[1]), .CIN(y[0]), .Y(y[1]));
  ovis_csc0_1 u2 (.C0(c0[2]), .C1(c1[2]), .CIN(y[1]), .Y(y[2]));
  ovis_csc0_1 u3 (.C0(c0[3]), .C1(c1[3]), .CIN(y[2]), .Y(y[3]));
  ovis_csc0_1 u4 (.C0(c0[4]), .C1(c1[4]), .CIN(y[3]), .Y(y[4]));
  ovis_csc0_1 u5 (.C0(c0[5]), .C1(c1[5]), .CIN(y[4]), .Y(y[5]));
  ovis_csc0_1 u6 (.C0(c0[6]), .C1(c1[6]), .CIN(y[5]), .Y(y[6]));
  ovis_csc0_1 u7 (.C0(c0[7]), .C1(c1[7]), .CIN(y[6]), .Y(y[7]));
  ovis_csc0_1 u8 (.C0(c0[8]), .C1(c1[8]), .CIN(y[7]), .Y(y[8]));
  ovis_csc0_1 u9 (.C0(c0[9]), .C1(c1[9]), .CIN(y[8]), .Y(y[9]));
  ovis_csc0_1 u10 (.C0(c0[10]), .C1(c1[10]), .CIN(y[9]), .Y(y[10]));
  ovis_csc0_1 u11 (.C0(c0[11]), .C1(c1[11]), .CIN(y[10]), .Y(y[11]));
  ovis_csc0_1 u12 (.C0(c0[12]), .C1(c1[12]), .CIN(y[11]), .Y(y[12]));
  ovis_csc0_1 u13 (.C0(c0[13]), .C1(c1[13]), .CIN(y[12]), .Y(y[13]));
  ovis_csc0_1 u14 (.C0(c0[14]), .C1(c1[14]), .CIN(y[13]), .Y(y[14]));
  ovis_csc0_1 u15 (.C0(c0[15]), .C1(c1[15]), .CIN(y[14]), .Y(y[15]));
  ovis_csc0_1 u16 (.C0(c0[16]), .C1(c1[16]), .CIN(y[15]), .Y(y[16]));
  ovis_csc0_1 u17 (.C0(c0[17]), .C1(c1[17]), .CIN(y[16]), .Y(y[17]));
  ovis_csc0_1 u18 (.C0(c0[18]), .C1(c1[18]), .CIN(y[17]), .Y(y[18]));
  ovis_csc0_1 u19 (.C0(c0[19]), .C1(c1[19]), .CIN(y[18]), .Y(y[19]));
  ovis_csc0_1 u20 (.C0(c0[20]), .C1(c1[20]), .CIN(y[19]), .Y(y[20]));
  ovis_csc0_1 u21 (.C0(c0[21]), .C1(c1[21]), .CIN(y[20]), .Y(y[21]));
  ovis_csc0_1 u22 (.C0(c0[22]), .C1(c1[22]), .CIN(y[21]), .Y(y[22]));
  ovis_csc0_1 u23 (.C0(c0[23]), .C1(c1[23]), .CIN(y[22]), .Y(cout));
endmodule
