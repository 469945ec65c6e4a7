// islant_macro_model: the real-number model of the Islant macro (architecture.md, "The cycle" and
// "Budgets"). It holds the macro's equations, not its circuits: every delay and the split at sense
// enable are computed here from the parameters below, which model/bench.py measures on the macro's
// own blocks in ngspice at a corner (block runs) and writes into
// build/model/<corner>/islant_model_params.svh as
//   `define ISLANT_MODEL_PARAMS #(.NAME(value), ...)
// A bench instantiates it as  islant_macro_model `ISLANT_MODEL_PARAMS u_mac (...);  and compiles
// with  iverilog -g2012 -I build/model/<corner>  (or defines ISLANT_MODEL_PARAMS empty for the
// defaults below).
//
// The cycle (read):   GO rises  -> WL[A] and RWL rise after T_GO_WL_NS
//                     RBL falls from VDD to the trip inverter's V_trip under K_REP forced cells:
//                        t_rbl = (VDD - V_trip) * C_RBL / (K_REP * I_rep)
//                     SAE fires t_u after the trip:  t_wl_sae = T_WL_RWL_NS + t_rbl + t_u
//                     the critical bitline falls at I_cell / C_BL from WL to SAE, so the split is
//                        split = (VDD - V_trip) * C_RBL / (K_REP * C_BL) * I_cell / I_rep
//                              + (I_cell / C_BL) * t_u
//                              + (I_cell / C_BL) * T_WL_RWL_NS
//                     (architecture.md, "The cycle": the tracked share and the untracked share of R11;
//                     the third term is the bitline's head start while RWL, with its longer wire,
//                     lags the data wordline)
//                     Q = word A after T_SAE_Q_NS, or X if split < SENSE_MARGIN_MV (the latch's
//                     offset reserve, 4 sigma); DONE rises T_SAE_DONE_NS after SAE. SAE fires only
//                     if RBL trips while the wordline is open (it closes T_GOF_WLF_NS after GO falls).
// The cycle (write):  WL[A] rises after T_GO_WL_NS and RWL T_WL_RWL_NS later; the write replica's
//                     first cell flips T_RWL_WR1_NS after RWL, its second T_WR1_WR2_NS after the
//                     first, and DONE rises T_WR2_DONE_NS after that, so GO to DONE in a write is
//                        T_GO_WL_NS + T_WL_RWL_NS + T_RWL_WR1_NS + T_WR1_WR2_NS + T_WR2_DONE_NS
//                     the controller clears GO on DONE; WL[A] closes T_GOF_WLF_NS after
//                     GO falls. The window (WL and WEN both high) is WL's open time; at its end the
//                     word takes D if window >= T_FLIP_NS (the far cell's flip time), else X.
// End of cycle:       DONE falls T_DONE_FALL_NS after GO falls (wordline closed, RBL precharged).
//                     GO falling early ends the cycle: a read whose SAE had not fired leaves Q as it
//                     was; a write cut before its flip leaves the word X; a write whose wordline never
//                     opened leaves the word as it was.
// Standby:            GO low: Q and every word hold; the supply draws I_STANDBY_UA (i_supply_ua).
//
// Units: ns, mV, fF, uA. (mV * fF / uA = ps; uA / fF = mV/ps.)
// Defaults: the typ figures (tt, 1.2 V, 25 C) of model/bench.py's block runs (signoff sim of bench
// model at typ on the tree of commit ed37e4d with this model; the block run of each is named beside
// it; the write replica's three stages from bench model's block run at typ in the CI run of 61f435a);
// the generated parameter file replaces them at each corner.
`timescale 1ns/1ps

module islant_macro_model #(
    // GO rising (the macro's pin) to the addressed wordline at VDD/2: islant_timing and
    // islant_decoder with the wordline's extracted load (block run: model/decks/replica.sp)
    parameter real T_GO_WL_NS = 0.4867,
    // WL[a] at VDD/2 to RWL at VDD/2 (RWL's longer wire; block run: model/decks/replica.sp)
    parameter real T_WL_RWL_NS = 0.0272,
    // the supply, mV (the corner's VDD)
    parameter real VDD_MV = 1200.0,
    // V_trip: RBL's level as the trip inverter's output crosses VDD/2, mV (block run:
    // model/decks/replica.sp; below the inverter's static threshold by RBL's fall during its delay)
    parameter real V_TRIP_MV = 412.5,
    // C_RBL: the replica bitline's capacitance over its fall from VDD to the trip, fF (block run:
    // model/decks/cap.sp: a test current's I dt / dV)
    parameter real C_RBL_FF = 19.72,
    // K_REP: forced cells on RBL, counted in the extracted critical core (cells/islant_replica.sp: 8)
    parameter real K_REP = 8.0,
    // I_rep: one forced cell's current averaged over RBL's fall from VDD to V_trip, uA:
    // C_RBL (VDD - V_trip) / (K_REP t_rbl), t_rbl = RWL to the trip (block run: model/decks/replica.sp)
    parameter real I_REP_UA = 2.853,
    // C_BL: the critical bitline's capacitance with its sense amplifier and write driver over the
    // split's range, fF (block run: model/decks/cap.sp)
    parameter real C_BL_FF = 24.68,
    // I_cell: the critical column's read current, C_BL times its split over the read's window (WL to
    // SAE) divided by that window, uA (block run: model/decks/column.sp)
    parameter real I_CELL_UA = 4.720,
    // t_u: the trip (the trip inverter's output at VDD/2) to SAE at VDD/2, the untracked delay, ns
    // (block run: model/decks/replica.sp)
    parameter real T_U_NS = 0.1714,
    // SAE at VDD/2 to the slowest Q at VDD/2, with Q's load (a D pin and 20 fF), at the model's split
    // (block run: model/decks/sense.sp)
    parameter real T_SAE_Q_NS = 0.3467,
    // the read margin: 4 sigma of the sense latch's offset, sigma 10.6 mV at typ (the sense bench's 20
    // mismatch samples, signoff row sense_offset_sigma, CI run of e408ba9), mV
    parameter real SENSE_MARGIN_MV = 42.4,
    // SAE at VDD/2 to DONE at VDD/2 in a read, ns; negative: DONE, from the ungated trip, leads SAE
    // (block run: model/decks/replica.sp)
    parameter real T_SAE_DONE_NS = -0.0411,
    // the write replica (block run: model/decks/write.sp), ns between 50% crossings: RWL's rise to
    // its first cell's QB fall, that to its second cell's QB fall, that to DONE's rise
    parameter real T_RWL_WR1_NS = 1.138,
    parameter real T_WR1_WR2_NS = 1.292,
    parameter real T_WR2_DONE_NS = 0.472,
    // GO falling to DONE falling (the wordline closed, RBL precharged), ns
    // (block run: model/decks/replica.sp)
    parameter real T_DONE_FALL_NS = 1.102,
    // GO falling to the wordline falling at VDD/2, ns (block run: model/decks/replica.sp)
    parameter real T_GOF_WLF_NS = 0.3447,
    // the far cell's flip time under its write driver, WL at VDD/2 to Q and QB crossing, ns
    // (block run: model/decks/write.sp)
    parameter real T_FLIP_NS = 1.391,
    // standby current of array and periphery, uA: not a block run; the standby bench's figure at
    // fast_hot, the corner of most leakage (3.48 uA, CI run of e408ba9), at every corner
    parameter real I_STANDBY_UA = 3.48
) (
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    input  logic        GO,
    output logic        DONE,
    output logic [15:0] Q
);

    // ---- the equations (ps from mV * fF / uA, so / 1000 for ns; uA / fF is mV/ps) ----
    // RBL's fall from VDD to V_trip under K_REP forced cells, ns
    localparam real T_RBL_NS = (VDD_MV - V_TRIP_MV) * C_RBL_FF / (K_REP * I_REP_UA) / 1000.0;
    // WL to SAE: RWL's offset, RBL's fall, the untracked trip-to-SAE delay
    localparam real T_WL_SAE_NS = T_WL_RWL_NS + T_RBL_NS + T_U_NS;
    // the bitline's slew under one cell, mV/ns
    localparam real SLEW_MV_NS = I_CELL_UA / C_BL_FF * 1000.0;
    // the split at SAE: tracked share + untracked share
    localparam real SPLIT_TRACKED_MV = (VDD_MV - V_TRIP_MV) * C_RBL_FF / (K_REP * C_BL_FF)
                                       * I_CELL_UA / I_REP_UA;
    localparam real SPLIT_UNTRACKED_MV = SLEW_MV_NS * T_U_NS;
    localparam real SPLIT_HEAD_MV = SLEW_MV_NS * T_WL_RWL_NS;
    localparam real SPLIT_MV = SPLIT_TRACKED_MV + SPLIT_UNTRACKED_MV + SPLIT_HEAD_MV;
    // GO to Q in a read
    localparam real T_GO_Q_NS = T_GO_WL_NS + T_WL_SAE_NS + T_SAE_Q_NS;

    // ---- state ----
    logic [15:0] mem [0:15];  // the array: X until written, as the cells power up
    integer      cyc;         // the current cycle's number (a GO rise starts the next)
    realtime     t_go_rise;   // this cycle's GO rise
    realtime     t_go_fall;   // the last GO fall
    logic        go_hi;       // GO as this model last saw it
    // the model's own events, for benches (hierarchical reads): the wordline open, SAE, the split
    // at the last SAE (mV), the last write window (ns), the supply current (uA, standby only)
    logic        wl;
    logic        sae;
    real         split_mv;
    real         window_ns;
    real         i_supply_ua;

    initial begin
        integer i;
        for (i = 0; i < 16; i = i + 1) mem[i] = 16'hxxxx;
        Q = 16'hxxxx;
        DONE = 1'b0;
        cyc = 0;
        t_go_rise = 0.0;
        t_go_fall = 0.0;
        go_hi = 1'b0;
        wl = 1'b0;
        sae = 1'b0;
        split_mv = 0.0;
        window_ns = 0.0;
        i_supply_ua = I_STANDBY_UA;
    end

    // a read: WL opens; RBL trips if the wordline is still open then (GO high, or fallen less than
    // T_GOF_WLF_NS before: the wordline closes that long after GO); SAE follows the trip by t_u and
    // loads Q, and DONE follows SAE by T_SAE_DONE_NS (negative where DONE, from the ungated trip,
    // leads SAE)
    task automatic do_read(input integer id, input logic [3:0] a);
        #(T_GO_WL_NS);
        if (id == cyc && go_hi) begin             // else GO fell before WLEN: no wordline
            wl = 1'b1;
            #(T_WL_RWL_NS + T_RBL_NS);
            if (id == cyc && (go_hi || $realtime < t_go_fall + T_GOF_WLF_NS)) begin
                // RBL tripped; else the wordline closed first: no SAE, Q keeps its value
                fork
                    begin
                        #(T_U_NS);
                        sae = 1'b1;
                        split_mv = SPLIT_MV;
                        #(T_SAE_Q_NS);
                        Q = (SPLIT_MV >= SENSE_MARGIN_MV) ? mem[a] : 16'hxxxx;
                    end
                    begin
                        if (T_U_NS + T_SAE_DONE_NS > 0.0) #(T_U_NS + T_SAE_DONE_NS);
                        if (id == cyc) DONE = 1'b1;
                    end
                join
            end
        end
    endtask

    // a write: WL opens; DONE rises once the write replica's two cells have flipped; the word is
    // stored when WL closes
    task automatic do_write(input integer id);
        #(T_GO_WL_NS);
        if (id == cyc && go_hi) begin             // else GO fell before WLEN: the word is untouched
            wl = 1'b1;
            #(T_WL_RWL_NS + T_RWL_WR1_NS + T_WR1_WR2_NS + T_WR2_DONE_NS);
            if (id == cyc && go_hi) DONE = 1'b1;
        end
    endtask

    // the end of a cycle: GO falls; the wordline closes; a write stores its word (X if its window
    // was shorter than the flip, every word X if its address was unknown); DONE falls
    task automatic do_end(input integer id, input logic wr, input logic [3:0] a,
                          input logic [15:0] d, input realtime t_rise);
        integer i;
        #(T_GOF_WLF_NS);
        if (wl && id == cyc) begin
            wl = 1'b0;
            if (wr) begin
                window_ns = $realtime - (t_rise + T_GO_WL_NS);
                if (^a === 1'bx) begin
                    for (i = 0; i < 16; i = i + 1) mem[i] = 16'hxxxx;
                end else begin
                    mem[a] = (window_ns >= T_FLIP_NS) ? d : 16'hxxxx;
                end
            end
        end
        if (id == cyc) sae = 1'b0;
        if (T_DONE_FALL_NS > T_GOF_WLF_NS) #(T_DONE_FALL_NS - T_GOF_WLF_NS);
        DONE = 1'b0;
    endtask

    logic [3:0]  a_c;   // A, D, WE at GO's rise (the controller holds them through the cycle)
    logic [15:0] d_c;
    logic        we_c;

    always @(posedge GO) begin
        go_hi = 1'b1;
        cyc = cyc + 1;
        t_go_rise = $realtime;
        a_c = A;
        d_c = D;
        we_c = WE;
        i_supply_ua = 0.0;   // the model holds no dynamic current
        if (we_c === 1'b1) fork do_write(cyc); join_none
        else if (we_c === 1'b0) fork do_read(cyc, a_c); join_none
        else begin
            // WE unknown: the addressed word and Q become X at the time a read or write would act
            fork
                begin : unknown_we
                    integer id;
                    logic [3:0] a;
                    id = cyc;
                    a = a_c;
                    #(T_GO_Q_NS);
                    if (id == cyc) begin
                        Q = 16'hxxxx;
                        if (^a === 1'bx) begin : all_x
                            integer i;
                            for (i = 0; i < 16; i = i + 1) mem[i] = 16'hxxxx;
                        end else mem[a] = 16'hxxxx;
                    end
                end
            join_none
        end
    end

    always @(negedge GO) begin
        go_hi = 1'b0;
        t_go_fall = $realtime;
        fork do_end(cyc, we_c, a_c, d_c, t_go_rise); join_none
    end

    always @(GO) if (GO === 1'b0 && !wl) i_supply_ua = I_STANDBY_UA;
endmodule
