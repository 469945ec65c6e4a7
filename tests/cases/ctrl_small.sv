// Input of tests/test_write_spice.py: the RTL whose port order ctrl_small.v is written with.
// (ctrl_small.v is hand-written in the form of Yosys' output; it is not synthesised from this.)
module ctrl_small (
    input  logic       CK,
    input  logic [1:0] X,
    input  logic       EN,
    output logic [1:0] Y,
    output logic       Q
);
endmodule
