// ctrl_tb: the controller's self-checking bench around the macro's real-number model (Icarus,
// iverilog -g2012). rtl/islant_ctrl.sv drives model/islant_macro.sv (islant_macro_model) as it
// drives the transistor macro; a reference memory in the bench predicts every read.
//
// Modes (+mode=NAME):
//   random  (default) the 16 words written once, then +cycles=N cycles (default 2000) of random
//           reads, writes, idle edges (ME low for one edge) and standby stretches (ME low for 2 to 8
//           edges), with random A_I, D_I and WE_I while ME is low; +seed=N (default 1) seeds them.
//   march   March C- over all 16 words, once for each of five data backgrounds and their inverse
//           (0000/FFFF, 5555/AAAA, 3333/CCCC, 0F0F/F0F0, 00FF/FF00: every pair of bits in a word
//           differs in at least one background); no idle edges.
//
// Checks, each failure counted in failures:
//   - every read's Q equals the reference memory's word at the next CLK edge (X or Z is a failure);
//     Q holds its last read value through writes, idle edges and standby;
//   - A, D and WE equal what the launching edge loaded, and move only at CLK edges;
//   - the handshake: GO rises only at a CLK edge with ME high; DONE rises after GO (later in time);
//     GO falls only while DONE is high (at DONE's rise or after it); DONE falls only once GO is low;
//     DONE and GO are low before the next edge (the cycle ended); GO low at least T_GO_LOW_NS
//     between cycles (islant_timing's need); each launched cycle has one GO pulse and one DONE
//     pulse, an edge with ME low has none; GO and DONE never X or Z after the first reset.
//
// The clock period: the macro's shortest cycle at the model's parameters plus 20%. The bench finds
// that cycle itself, so that it needs no parameter names of the model: after a reset it runs one
// write and one read at a 100 ns period and measures, for each, GO's rise to DONE's fall and GO's
// rise to DONE's rise plus T_GO_LOW_NS; the shortest cycle is the largest of the four, and the period
// is 1.2 times it, rounded up to 10 ps (+period_ns=X overrides it). Its figures print as
// period_ns and min_cycle_ns; the longest cycle seen in the run prints as max_cycle_ns.
//
// The model's parameters: its defaults, unless the bench is compiled with +define+ISLANT_PARAMS_FILE
// and -I build/model/CORNER (the file islant_model_params.svh of `make model-params`).
//
// Output: lines "ctrl_tb: ..." for the log, "ctrl_tb fail: ..." for the first 20 failures, then
// "result NAME = VALUE" lines and "ctrl_tb: end" (ctrl/tb/run.py reads those).
`timescale 1ns/1ps
`ifdef ISLANT_PARAMS_FILE
`include "islant_model_params.svh"
`else
`define ISLANT_MODEL_PARAMS
`endif

module ctrl_tb;
    localparam real T_GO_LOW_NS = 0.31;   // islant_timing's need between cycles
    localparam real CAL_PERIOD = 100.0;    // the calibration cycles' period, ns
    localparam real MARGIN = 1.2;          // the period over the shortest cycle

    logic        CLK = 1'b0, RST_N = 1'b0, ME = 1'b0, WE_I = 1'b0;
    logic [3:0]  A_I = '0;
    logic [15:0] D_I = '0;
    wire  [3:0]  A;
    wire  [15:0] D;
    wire         WE, GO, DONE;
    wire  [15:0] Q;

    islant_ctrl u_ctrl (
        .CLK(CLK), .RST_N(RST_N), .ME(ME), .WE_I(WE_I), .A_I(A_I), .D_I(D_I), .DONE(DONE),
        .A(A), .D(D), .WE(WE), .GO(GO)
    );
    islant_macro_model `ISLANT_MODEL_PARAMS u_mac (
        .A(A), .D(D), .WE(WE), .GO(GO), .DONE(DONE), .Q(Q)
    );

    // ---- bookkeeping ------------------------------------------------------------------------
    integer failures = 0, shown = 0;
    integer reads_checked = 0, writes_done = 0, writes_read_back = 0, idle_edges = 0, standby_edges = 0;
    integer cycles_run = 0;
    bit     checking = 1'b0;          // handshake monitors on (after the first reset)
    real    period = CAL_PERIOD;
    real    t_edge = -1.0;             // time of the last rising CLK edge
    bit     me_at_edge = 1'b0;         // ME as the last edge sampled it
    logic   go_before_edge = 1'b0;     // GO just before the last edge
    real    t_go_rise = -1.0, t_go_fall = -1.0e9, t_done_rise = -1.0;
    real    cyc_len = 0.0, cyc_active = 0.0;   // last cycle: GO rise to DONE fall, to DONE rise
    real    max_cycle = 0.0;
    integer go_rises = 0, done_rises = 0, done_falls = 0;   // in the current clock period
    // 0: idle (GO and DONE low); 1: GO high, DONE not yet; 2: DONE high; 3: GO low again, DONE high
    integer hs = 0;

    logic [15:0] refmem [0:15];
    bit          written [0:15];
    bit          wr_pending [0:15];    // written since its last read
    logic [15:0] q_expect = 'x;        // Q's value after the last read (X before any)
    bit          q_known = 1'b0;
    logic [3:0]  a_exp = 'x;
    logic [15:0] d_exp = 'x;
    logic        we_exp = 1'bx;

    task automatic fail(input string what);
        failures++;
        if (shown < 20) begin
            shown++;
            $display("ctrl_tb fail: t=%0.3f ns: %s", $realtime, what);
        end
    endtask

    // ---- handshake monitors -----------------------------------------------------------------
    // GO and DONE in one block, so that a DONE rise and the GO fall it causes are taken in that
    // order even when the simulator wakes the block once for both (zero-delay RTL).
    logic go_prev = 1'b0, done_prev = 1'b0;
    always @(GO or DONE) begin
        if (checking) begin
            if (DONE !== done_prev) begin
                if ($isunknown(DONE)) fail("DONE is X or Z");
                else if (DONE === 1'b1) begin
                    done_rises++;
                    if (hs != 1) fail($sformatf("DONE rose with no GO pulse open (handshake state %0d)", hs));
                    else if (!($realtime > t_go_rise)) fail("DONE rose at GO's rise, not after it");
                    hs = 2;
                    t_done_rise = $realtime;
                end else begin
                    done_falls++;
                    if (GO !== 1'b0) fail("DONE fell while GO was high");
                    if (hs != 3) fail($sformatf("DONE fell out of order (handshake state %0d)", hs));
                    hs = 0;
                    cyc_len = $realtime - t_go_rise;
                    cyc_active = t_done_rise - t_go_rise;
                    if (cyc_len > max_cycle) max_cycle = cyc_len;
                end
            end
            if (GO !== go_prev) begin
                if ($isunknown(GO)) fail("GO is X or Z");
                else if (GO === 1'b1) begin
                    go_rises++;
                    if ($realtime != t_edge)
                        fail($sformatf("GO rose %0.3f ns after the last CLK edge, not at one", $realtime - t_edge));
                    else if (me_at_edge !== 1'b1) fail("GO rose at a CLK edge with ME low");
                    if ($realtime - t_go_fall < T_GO_LOW_NS)
                        fail($sformatf("GO low only %0.3f ns between cycles (at least %0.2f)",
                                       $realtime - t_go_fall, T_GO_LOW_NS));
                    if (hs != 0) fail($sformatf("GO rose with the last cycle not ended (handshake state %0d)", hs));
                    hs = 1;
                    t_go_rise = $realtime;
                end else begin
                    if (!(hs == 2 && DONE === 1'b1)) fail("GO fell without DONE high");
                    hs = 3;
                    t_go_fall = $realtime;
                end
            end
        end
        go_prev = GO;
        done_prev = DONE;
    end

    always @(A or D or WE) if (checking) begin
        if ($realtime != t_edge) fail("A, D or WE moved between CLK edges");
        else if (go_before_edge !== 1'b0) fail("A, D or WE moved at an edge with GO high before it");
    end

    // ---- one clock period -------------------------------------------------------------------
    // Checks what the ending period left, raises CLK, then lowers it half a period later. The
    // inputs for the next edge are set by the caller after this task returns (mid-period).
    // kind: 0 idle or standby (ME low), 1 read, 2 write; a, d: the launched address and data.
    integer last_kind = 0;
    logic [3:0] last_a;

    task automatic check_period_end();
        if (!checking) return;
        if (DONE !== 1'b0) fail("DONE not low before the next CLK edge");
        if (GO !== 1'b0) fail("GO still high at the next CLK edge (the cycle did not end)");
        if (hs != 0) fail($sformatf("handshake not back to idle at the next CLK edge (state %0d)", hs));
        if (last_kind == 0) begin
            if (go_rises != 0 || done_rises != 0) fail("a GO or DONE pulse in a period with ME low");
        end else if (go_rises != 1 || done_rises != 1 || done_falls != 1)
            fail($sformatf("a launched cycle had %0d GO, %0d DONE rises, %0d DONE falls (1 each)",
                           go_rises, done_rises, done_falls));
        if (last_kind == 1) begin
            reads_checked++;
            if ($isunknown(Q)) fail($sformatf("read of word %0d: Q = %h, unknown", last_a, Q));
            else if (Q !== refmem[last_a])
                fail($sformatf("read of word %0d: Q = %h, expected %h", last_a, Q, refmem[last_a]));
            if (wr_pending[last_a]) begin writes_read_back++; wr_pending[last_a] = 1'b0; end
            q_expect = Q;      // what Q holds from now on (a wrong read is counted once)
            q_known = 1'b1;
        end else if (q_known && Q !== q_expect)
            fail($sformatf("Q moved to %h outside a read (held %h)", Q, q_expect));
        if (A !== a_exp || D !== d_exp || WE !== we_exp)
            fail($sformatf("A/D/WE = %h/%h/%b, loaded %h/%h/%b", A, D, WE, a_exp, d_exp, we_exp));
    endtask

    task automatic clock(input integer kind);
        check_period_end();
        go_rises = 0; done_rises = 0; done_falls = 0;
        // The reference memory takes a write at its launching edge, after the last read's check.
        if (kind == 2) begin
            refmem[A_I] = D_I; written[A_I] = 1'b1; wr_pending[A_I] = 1'b1; writes_done++;
        end
        me_at_edge = ME;
        go_before_edge = GO;
        if (RST_N === 1'b0) begin a_exp = '0; d_exp = '0; we_exp = 1'b0; end
        else if (ME === 1'b1) begin a_exp = A_I; d_exp = D_I; we_exp = WE_I; end
        t_edge = $realtime;
        last_kind = kind;
        last_a = A_I;
        CLK = 1'b1;
        #(period / 2.0);
        CLK = 1'b0;
    endtask

    task automatic half();
        #(period / 2.0);
    endtask

    task automatic do_read(input logic [3:0] a);
        ME = 1'b1; WE_I = 1'b0; A_I = a; D_I = $random;
        half(); clock(1);
    endtask

    task automatic do_write(input logic [3:0] a, input logic [15:0] d);
        ME = 1'b1; WE_I = 1'b1; A_I = a; D_I = d;
        half(); clock(2);
    endtask

    task automatic do_idle();
        ME = 1'b0; WE_I = $random; A_I = $random; D_I = $random;
        half(); clock(0);
    endtask

    // ---- the run ------------------------------------------------------------------------------
    integer seed = 1, seed_arg, cycles = 2000, i, k, r, n;
    string  mode = "random";
    real    period_arg = 0.0, min_cycle = 0.0, cyc_w, act_w, cyc_r, act_r;
    logic [15:0] bg;

    // March C- element: ascending (up) or descending; read expect then write value (per word).
    task automatic march_elem(input bit up, input bit do_rd, input bit do_wr, input logic [15:0] wval);
        integer j, a;
        for (j = 0; j < 16; j++) begin
            a = up ? j : 15 - j;
            if (do_rd) do_read(a[3:0]);
            if (do_wr) do_write(a[3:0], wval);
        end
    endtask

    initial begin
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("cycles=%d", cycles)) ;
        if ($value$plusargs("mode=%s", mode)) ;
        if ($value$plusargs("period_ns=%f", period_arg)) ;
        if (mode != "random" && mode != "march") begin
            $display("ctrl_tb: error: unknown mode %s", mode);
            $finish;
        end
        seed_arg = seed;
        r = $random(seed);   // seeds $random's sequence

        for (i = 0; i < 16; i++) begin refmem[i] = 'x; written[i] = 1'b0; wr_pending[i] = 1'b0; end

        // Reset over two edges at the calibration period, then the checks come on.
        RST_N = 1'b0; ME = 1'b0;
        half(); clock(0); half(); clock(0);
        checking = 1'b1;
        half(); RST_N = 1'b1;
        half(); clock(0);

        // Calibration: one write and one read at the long period.
        do_write(4'd0, 16'hA5C3);
        cyc_w = cyc_len; act_w = cyc_active;
        do_read(4'd0);
        cyc_r = cyc_len; act_r = cyc_active;
        ME = 1'b0; half(); clock(0);
        min_cycle = cyc_w;
        if (cyc_r > min_cycle) min_cycle = cyc_r;
        if (act_w + T_GO_LOW_NS > min_cycle) min_cycle = act_w + T_GO_LOW_NS;
        if (act_r + T_GO_LOW_NS > min_cycle) min_cycle = act_r + T_GO_LOW_NS;
        if (period_arg > 0.0) period = period_arg;
        else period = $ceil(MARGIN * min_cycle * 100.0) / 100.0;
        if (!(cyc_w > 0.0 && cyc_r > 0.0)) fail("calibration found no whole cycle (no DONE fall)");
        if (period < 1.0) period = 1.0;   // a model with no delays still gets a usable clock
        $display("ctrl_tb: mode %s, seed %0d, write cycle %0.3f ns (DONE rise %0.3f), read cycle %0.3f ns (DONE rise %0.3f), shortest cycle %0.3f ns, period %0.3f ns",
                 mode, seed_arg, cyc_w, act_w, cyc_r, act_r, min_cycle, period);
        cycles_run = 0;

        if (mode == "random") begin
            // Every word written once, so that every read has an answer.
            for (i = 0; i < 16; i++) begin do_write(i[3:0], $random); cycles_run++; end
            while (cycles_run < cycles) begin
                k = $unsigned($random) % 100;
                if (k < 42) begin do_read($random); cycles_run++; end
                else if (k < 84) begin do_write($random, $random); cycles_run++; end
                else if (k < 92) begin do_idle(); idle_edges++; cycles_run++; end
                else begin
                    n = 2 + $unsigned($random) % 7;
                    for (i = 0; i < n && cycles_run < cycles; i++) begin do_idle(); standby_edges++; cycles_run++; end
                end
            end
        end else begin
            for (k = 0; k < 5; k++) begin
                case (k)
                    0: bg = 16'h0000;
                    1: bg = 16'h5555;
                    2: bg = 16'h3333;
                    3: bg = 16'h0F0F;
                    default: bg = 16'h00FF;
                endcase
                march_elem(1, 0, 1, bg);      // up or down (w0)
                march_elem(1, 1, 1, ~bg);     // up (r0, w1)
                march_elem(1, 1, 1, bg);      // up (r1, w0)
                march_elem(0, 1, 1, ~bg);     // down (r0, w1)
                march_elem(0, 1, 1, bg);      // down (r1, w0)
                march_elem(0, 1, 0, bg);      // up or down (r0)
                cycles_run += 160;
            end
        end
        // One more edge with ME low checks the last cycle.
        ME = 1'b0; half(); clock(0);

        $display("ctrl_tb: %0d cycles, %0d reads checked, %0d writes (%0d read back), %0d idle edges, %0d standby edges, %0d failures",
                 cycles_run, reads_checked, writes_done, writes_read_back, idle_edges, standby_edges, failures);
        $display("result failures = %0d", failures);
        $display("result cycles = %0d", cycles_run);
        $display("result reads_checked = %0d", reads_checked);
        $display("result writes = %0d", writes_done);
        $display("result writes_read_back = %0d", writes_read_back);
        $display("result idle_edges = %0d", idle_edges);
        $display("result standby_edges = %0d", standby_edges);
        $display("result period_ns = %0.3f", period);
        $display("result min_cycle_ns = %0.3f", min_cycle);
        $display("result max_cycle_ns = %0.3f", max_cycle);
        $display("ctrl_tb: end");
        $finish;
    end
endmodule
