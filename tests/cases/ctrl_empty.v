/* Input of tests/test_write_spice.py: a module with its ports and no cell instances. */
module ctrl_small(Y, CK, X, EN, Q);
  output [1:0] Y;
  input CK;
  input [1:0] X;
  input EN;
  output Q;
endmodule
