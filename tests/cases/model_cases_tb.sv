// model_cases_tb: the real-number model's behaviour at its pins on known parameters
// (tests/test_model.py compiles it with -D of the parameter sets there). Each case prints
// "case NAME = VALUE" with Q or a word in hex, so the test reads X as x.
//   margin:    a read whose split is under SENSE_MARGIN_MV gives Q = X
//   short:     a write whose window (GO held 0.6 ns) is shorter than T_FLIP_NS leaves the word X
//   early:     a read whose GO falls before the trip leaves Q at its old value
//   hold:      Q after a write and an idle stretch keeps the last read's value
`timescale 1ns/1ps
module model_cases_tb;
    logic [3:0] A;
    logic [15:0] D;
    logic WE, GO, DONE;
    logic [15:0] Q;
    logic auto_clear;   // the controller's clear of GO on DONE (off for the cases that drop GO early)

    islant_macro_model `ISLANT_MODEL_PARAMS u_mac (.A(A), .D(D), .WE(WE), .GO(GO), .DONE(DONE), .Q(Q));

    always @(posedge DONE) if (auto_clear) GO = 1'b0;

    task automatic cycle(input logic we, input logic [3:0] a, input logic [15:0] d);
        A = a; D = d; WE = we;
        #3 GO = 1'b1;
        #17;
    endtask

    initial begin
        GO = 0; A = 0; D = 0; WE = 0; auto_clear = 1;
        #10;
        cycle(1, 4'd1, 16'h1234);
        cycle(1, 4'd2, 16'hBEEF);
        cycle(0, 4'd1, 16'h0);
        $display("case first = %h", Q);
`ifdef CASE_MARGIN
        cycle(0, 4'd2, 16'h0);
        $display("case margin = %h", Q);
`else
        // short: GO held 0.6 ns in a write of word 2
        auto_clear = 0;
        A = 4'd2; D = 16'h5555; WE = 1;
        #3 GO = 1; #0.6 GO = 0; #16.4;
        $display("case short = %h", u_mac.mem[2]);
        // early: a read of word 2 whose GO falls 0.2 ns after the wordline opens (before the trip)
        A = 4'd2; WE = 0;
        #3 GO = 1; #(u_mac.T_GO_WL_NS + 0.2) GO = 0; #15;
        $display("case early = %h", Q);
        auto_clear = 1;
        cycle(1, 4'd3, 16'hA5A5);
        #20;
        $display("case hold = %h", Q);
        $display("case word3 = %h", u_mac.mem[3]);
`endif
        $finish;
    end
endmodule
