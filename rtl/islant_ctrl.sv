// islant_ctrl: the controller of the Islant 16 x 16 self-timed SRAM macro.
//
// On the rising CLK edge with ME high it launches a cycle: A, D and WE load from A_I, D_I and WE_I,
// and GO rises. DONE (from the replica column) clears GO asynchronously and so ends the cycle.
// RST_N clears GO only: A, D and WE have no reset, so a reset in mid-cycle never moves the address
// under an open wordline (design review R6). GO drives the macro pin and no gate inside the
// controller (R15: CLK to GO within 0.6 ns, GO loads one gate at most).
//
// Synthesised by ctrl/synth.ys onto the IHP sg13g2 standard cells; ctrl/v2spice.py writes the
// netlist as SPICE for the transistor-level benches.

// The GO flop and its clear, a module of its own so that the lowv bench can run this logic alone
// (as kit-cell transistors, with DONE connected).
module islant_go (
    input  logic CLK,
    input  logic RST_N,
    input  logic ME,
    input  logic DONE,
    output logic GO
);
    // read_slang accepts one asynchronous control a flop: DONE and RST_N are merged into one
    // active-low clear. It is one gate, so it cannot glitch from a race between its inputs.
    logic clr_n;
    assign clr_n = RST_N & ~DONE;

    // D = ME: GO rises on a CLK edge with ME high, and an edge with ME low loads 0 (GO is already
    // low by then in every finished cycle). No feedback from GO, so GO's only load is the pin.
    always_ff @(posedge CLK or negedge clr_n) begin
        if (!clr_n) GO <= 1'b0;
        else        GO <= ME;
    end
endmodule

module islant_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        ME,
    input  logic        WE_I,
    input  logic [3:0]  A_I,
    input  logic [15:0] D_I,
    input  logic        DONE,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        WE,
    output logic        GO
);
    // Address, data and write enable: no reset (R6); load on CLK rise while ME is high, hold otherwise.
    always_ff @(posedge CLK) begin
        if (ME) begin
            A  <= A_I;
            D  <= D_I;
            WE <= WE_I;
        end
    end

    islant_go u_go (
        .CLK  (CLK),
        .RST_N(RST_N),
        .ME   (ME),
        .DONE (DONE),
        .GO   (GO)
    );
endmodule
