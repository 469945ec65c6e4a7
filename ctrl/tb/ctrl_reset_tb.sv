// ctrl_reset_tb: the controller's reset test (Icarus, iverilog -g2012), around the macro's
// real-number model. ctrl/tb/run.py compiles it twice: with rtl/islant_ctrl.sv, and with the Yosys
// netlist build/ctrl/islant_ctrl.v on the kit's cell models (sg13g2_stdcell.v, zero delays).
//
// The reset rule it tests (rtl/islant_ctrl.sv): RST_N low over at least one rising CLK edge, with
// CLK running, leaves A, D, WE and GO at 0. Each case holds RST_N low over two edges.
//   1. power-up: every input but CLK and RST_N unknown (X), and every flop unknown;
//   2. reset during a read: RST_N falls halfway from GO's rise to DONE's rise of a read, with ME
//      high and a new address on A_I at the edges under reset;
//   3. reset during a write: the same in a write.
// After each reset, and again after RST_N rises and one edge with ME low, every output bit of A, D,
// WE and GO that is X or Z counts in unknowns. A bit that is known but not 0 after the reset edges
// counts in r6_failures, as do: in cases 2 and 3, GO not falling before the first address bit moves
// after RST_N's fall, GO not high when RST_N falls (the case missed the cycle), any move of A, D or WE
// while GO is high or between CLK edges; and a write and read-back after each reset that fails
// (the controller works again). go_to_a_ns is the least time from GO's fall to the first address
// bit's move after a mid-cycle reset (zero-delay logic: the time to the next CLK edge; the
// transistor-level figure is the write bench's).
//
// Output: "ctrl_reset_tb: ..." lines, "ctrl_reset_tb fail: ..." for each failure, then
// "result NAME = VALUE" lines and "ctrl_reset_tb: end".
`timescale 1ns/1ps
`ifdef ISLANT_PARAMS_FILE
`include "islant_model_params.svh"
`else
`define ISLANT_MODEL_PARAMS
`endif

module ctrl_reset_tb;
    logic        CLK = 1'b0, RST_N = 1'b0, ME, WE_I;
    logic [3:0]  A_I;
    logic [15:0] D_I;
    wire  [3:0]  A;
    wire  [15:0] D;
    wire         WE, GO, DONE;
    wire  [15:0] Q;

    islant_ctrl u_ctrl (
        .CLK(CLK), .RST_N(RST_N), .ME(ME), .WE_I(WE_I), .A_I(A_I), .D_I(D_I), .DONE(DONE),
        .A(A), .D(D), .WE(WE), .GO(GO)
    );
    // GO into the model. On the netlist (+define+GATE_LEVEL) the kit's cell models have zero delays,
    // so A, D, WE and GO change in one time step in whatever order the simulator takes the cells,
    // and a model that samples A at GO's rise may see the old address. The macro samples the
    // address through islant_timing's delay after GO (R4); 10 ps on GO stands for that here. The
    // checks below watch the controller's own pins.
    wire GO_mac;
`ifdef GATE_LEVEL
    assign #0.010 GO_mac = GO;
`else
    assign GO_mac = GO;
`endif
    islant_macro_model `ISLANT_MODEL_PARAMS u_mac (
        .A(A), .D(D), .WE(WE), .GO(GO_mac), .DONE(DONE), .Q(Q)
    );

    real    period = 20.0;            // +period_ns: long against any cycle of the model
    integer unknowns = 0, r6_failures = 0;
    real    go_to_a = 1.0e9;
    real    t_edge = -1.0, t_rst_fall = -1.0, t_go_fall = -1.0, t_a_move = -1.0;
    real    t_go_rise = -1.0, t_done_rise = -1.0;
    bit     watch = 1'b0;             // record GO's fall and A's first move after RST_N's fall
    bit     monitor = 1'b0;           // A, D, WE moves checked
    logic   go_before_edge = 1'b0;

    task automatic fail(input string what);
        r6_failures++;
        $display("ctrl_reset_tb fail: t=%0.3f ns: %s", $realtime, what);
    endtask

    always @(posedge GO) t_go_rise = $realtime;
    always @(posedge DONE) t_done_rise = $realtime;
    always @(negedge GO) if (watch && t_go_fall < 0.0) t_go_fall = $realtime;
    always @(A) if (watch && t_a_move < 0.0) t_a_move = $realtime;
    always @(A or D or WE) if (monitor) begin
        if ($realtime != t_edge) fail("A, D or WE moved between CLK edges");
        else if (go_before_edge !== 1'b0) fail("A, D or WE moved at an edge with GO high before it");
    end

    task automatic edge_();
        go_before_edge = GO;
        t_edge = $realtime;
        CLK = 1'b1;
        #(period / 2.0);
        CLK = 1'b0;
        #(period / 2.0);
    endtask

    // Counts the unknown output bits; with zero_too, also the known bits that are not 0.
    task automatic count(input string where, input bit zero_too);
        integer n, z, j;
        logic [21:0] v;
        v = {A, D, WE, GO};
        n = 0; z = 0;
        for (j = 0; j < 22; j++) begin
            if (v[j] === 1'bx || v[j] === 1'bz) n++;
            else if (zero_too && v[j] !== 1'b0) z++;
        end
        unknowns += n;
        $display("ctrl_reset_tb: %s: A=%b D=%b WE=%b GO=%b: %0d unknown bits%s", where, A, D, WE, GO, n,
                 zero_too ? $sformatf(", %0d known bits not 0", z) : "");
        if (z != 0) fail($sformatf("%s: %0d output bits not cleared to 0", where, z));
    endtask

    // RST_N low at mid-period over two edges, then high at mid-period, then one edge with ME low.
    task automatic reset_and_count(input string name);
        edge_(); edge_();
        count({name, ", after two edges with RST_N low"}, 1'b1);
        // Inputs were left as they were (a new address with ME high, or X at power-up): known now.
        #(period / 2.0);
        RST_N = 1'b1; ME = 1'b0; WE_I = 1'b0; A_I = 4'h0; D_I = 16'h0;
        #(period / 2.0);
        edge_();
        count({name, ", after RST_N rose and an edge with ME low"}, 1'b1);
    endtask

    // One normal cycle (at an edge) with the inputs set half a period before it.
    task automatic op(input bit we, input logic [3:0] a, input logic [15:0] d);
        #(period / 2.0);
        ME = 1'b1; WE_I = we; A_I = a; D_I = d;
        #(period / 2.0);
        edge_();
        ME = 1'b0;
    endtask

    // A write and a read-back of one word: the controller works after a reset.
    task automatic recover(input string name, input logic [3:0] a, input logic [15:0] d);
        op(1'b1, a, d);
        op(1'b0, a, 16'h0);
        if (Q !== d) fail($sformatf("%s: read-back after reset gave Q=%h, wrote %h", name, Q, d));
    endtask

    // A read or write cut by RST_N halfway to DONE. t_act: GO rise to DONE rise of a normal cycle
    // of the same kind.
    task automatic cut(input string name, input bit we, input logic [3:0] a, input logic [15:0] d,
                       input real t_act);
        #(period / 2.0);
        ME = 1'b1; WE_I = we; A_I = a; D_I = d;
        #(period / 2.0);
        go_before_edge = GO;
        t_edge = $realtime;
        CLK = 1'b1;
        #(t_act / 2.0);
        if (GO !== 1'b1) fail($sformatf("%s: GO not high when RST_N fell (the case missed the cycle)", name));
        t_go_fall = -1.0; t_a_move = -1.0; watch = 1'b1;
        t_rst_fall = $realtime;
        RST_N = 1'b0;
        // Under reset the edges see ME high and another address: reset must win.
        A_I = ~a; D_I = ~d; WE_I = ~we;
        #(period / 2.0 - t_act / 2.0);
        CLK = 1'b0;
        #(period / 2.0);
        reset_and_count(name);
        watch = 1'b0;
        if (t_go_fall < 0.0) fail($sformatf("%s: GO did not fall", name));
        else if (t_a_move < 0.0) fail($sformatf("%s: no address bit moved (the case shows nothing)", name));
        else begin
            $display("ctrl_reset_tb: %s: RST_N fell at %0.3f ns, GO fell %0.3f ns later, the first address bit moved %0.3f ns after GO fell",
                     name, t_rst_fall, t_go_fall - t_rst_fall, t_a_move - t_go_fall);
            if (!(t_a_move > t_go_fall)) fail($sformatf("%s: an address bit moved before GO fell (R6)", name));
            if (t_a_move - t_go_fall < go_to_a) go_to_a = t_a_move - t_go_fall;
        end
    endtask

    real t_act_r, t_act_w;

    initial begin
        if ($value$plusargs("period_ns=%f", period)) ;
        // 1. Power-up: RST_N low from time 0, every other input unknown.
        ME = 1'bx; WE_I = 1'bx; A_I = 'x; D_I = 'x;
        #(period / 2.0);
        reset_and_count("power-up");
        monitor = 1'b1;
        recover("power-up", 4'hA, 16'hC35A);

        // Normal cycles give the times to DONE that the cuts aim at.
        op(1'b1, 4'hF, 16'h0FF0);
        t_act_w = t_done_rise - t_go_rise;
        op(1'b0, 4'hF, 16'h0);
        t_act_r = t_done_rise - t_go_rise;
        $display("ctrl_reset_tb: GO rise to DONE rise: write %0.3f ns, read %0.3f ns", t_act_w, t_act_r);
        if (!(t_act_w > 0.0 && t_act_r > 0.0 && t_act_w < period / 2.0 && t_act_r < period / 2.0))
            fail("normal cycles gave no usable time to DONE");

        // 2. Reset during a read of word 0xF (A moves from 1111 to 0000).
        cut("reset during a read", 1'b0, 4'hF, 16'h0, t_act_r);
        recover("reset during a read", 4'h3, 16'h5AA5);

        // 3. Reset during a write of word 0x5 (A moves from 0101 to 0000).
        cut("reset during a write", 1'b1, 4'h5, 16'hFFFF, t_act_w);
        recover("reset during a write", 4'h9, 16'hA55A);

        $display("result reset_unknowns = %0d", unknowns);
        $display("result reset_r6_failures = %0d", r6_failures);
        $display("result reset_go_to_a_ns = %0.3f", go_to_a);
        $display("ctrl_reset_tb: end");
        $finish;
    end
endmodule
