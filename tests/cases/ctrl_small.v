/* Input of tests/test_write_spice.py: a small structural netlist in the form of Yosys'
   write_verilog -noattr: kit cells, one constant (1'h1), one bus (X, Y), an escaped name, an alias,
   and a port list in an order other than the RTL's (ctrl_small.sv). */
module ctrl_small(Y, CK, X, EN, Q);
  output [1:0] Y;
  wire [1:0] Y;
  input CK;
  wire CK;
  input [1:0] X;
  wire [1:0] X;
  input EN;
  wire EN;
  output Q;
  wire Q;
  wire _0_;
  wire \u.n1 ;
  wire n2;
  sg13g2_nand2_1 _1_ (
    .A(X[0]),
    .B(X[1]),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(\u.n1 )
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(CK),
    .D(\u.n1 ),
    .Q(Q),
    .RESET_B(1'h1)
  );
  sg13g2_and2_1 _4_ (.A(EN), .B(X[0]), .X(Y[0]));
  sg13g2_buf_1 _5_ (
    .A(n2),
    .X(Y[1])
  );
  assign n2 = X[1];
endmodule
