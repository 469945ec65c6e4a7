// tb_read: the model's read of opposite data, as benches/read.sp reads the transistors (model/bench.py
// runs it at each corner on the block runs' parameters; tests/test_model.py on known ones).
// Word 14 is written with ~X and word 15 with X (X = 0xC5A3, benches/stimulus.py); word 14 is read,
// so Q holds ~X, then word 15 is read: every Q bit must move. A controller without delays, as
// rtl/islant_ctrl.sv: GO rises on each 10 ns clock edge and falls when DONE rises.
// It prints, each as "model NAME = NUMBER": go_q_ns (GO rising to the last Q bit of the measured read
// settling at X), split_mv (the model's split at that read's SAE), t_go_wl_ns, t_wl_sae_ns, t_sae_q_ns
// (from the model's own events wl and sae), and read_ok (1 if Q = X after the read, else 0).
// Compile: iverilog -g2012 -I <folder of islant_model_params.svh> model/tb_read.sv model/islant_macro.sv
`timescale 1ns/1ps
`ifndef ISLANT_MODEL_PARAMS
`include "islant_model_params.svh"
`endif

module tb_read;
    localparam logic [15:0] X = 16'hC5A3;
    logic [3:0] A;
    logic [15:0] D;
    logic WE, GO;
    logic DONE;
    logic [15:0] Q;
    realtime t_go, t_wl, t_sae, t_q;

    islant_macro_model `ISLANT_MODEL_PARAMS u_mac (.A(A), .D(D), .WE(WE), .GO(GO), .DONE(DONE), .Q(Q));

    always @(posedge DONE) GO = 1'b0;

    task automatic cycle(input logic we, input logic [3:0] a, input logic [15:0] d);
        A = a;
        D = d;
        WE = we;
        #3 GO = 1'b1;
        #7;
    endtask

    initial begin
        GO = 1'b0;
        A = 4'd0;
        D = 16'd0;
        WE = 1'b0;
        #10;
        cycle(1'b1, 4'd14, ~X);
        cycle(1'b1, 4'd15, X);
        cycle(1'b0, 4'd14, 16'd0);
        if (Q !== ~X) begin
            $display("model read_ok = 0");
            $display("tb_read: the first read gave Q = %h, not %h", Q, ~X);
            $finish;
        end
        // the measured read: D is the word's opposite, as in benches/read.sp
        A = 4'd15;
        D = ~X;
        WE = 1'b0;
        #3;
        GO = 1'b1;
        t_go = $realtime;
        @(posedge u_mac.wl) t_wl = $realtime;
        @(posedge u_mac.sae) t_sae = $realtime;
        @(Q) t_q = $realtime;
        #5;
        $display("model read_ok = %0d", (Q === X) ? 1 : 0);
        $display("model go_q_ns = %.6f", t_q - t_go);
        $display("model split_mv = %.6f", u_mac.split_mv);
        $display("model t_go_wl_ns = %.6f", t_wl - t_go);
        $display("model t_wl_sae_ns = %.6f", t_sae - t_wl);
        $display("model t_sae_q_ns = %.6f", t_q - t_sae);
        $finish;
    end

    // a cap on the run: a model that never answers must not hang the bench
    initial begin
        #200;
        $display("tb_read: no answer by 200 ns");
        $finish;
    end
endmodule
