// islant_ctrl: the controller of the Islant 16 x 16 self-timed SRAM macro.
//
// On the rising CLK edge with ME high it launches a cycle: A, D and WE load from A_I, D_I and WE_I,
// and GO rises. DONE (from the replica column) clears GO asynchronously and so ends the cycle; the
// clear lets go as soon as the cycle's start is cleared, not when DONE falls, so the next edge never
// finds the GO flop inside its reset recovery. GO drives the macro pin and no gate inside the
// controller (R15: CLK to GO within 0.6 ns, GO loads one gate at most).
//
// Reset (design review R6). RST_N low clears GO at once (asynchronously, through GO's clear)
// and holds it low. A, D and WE have no asynchronous reset: they clear to 0 synchronously, at
// a rising CLK edge while RST_N is low. The rule: hold RST_N low over at least one rising CLK edge,
// with CLK running; after that edge A, D, WE and GO are all 0, from power-up too. The clear acts
// only while GO is low, and never moves an address bit under an open wordline: GO is low from
// RST_N's fall, so the wordline of a cycle cut short by reset closes no later than that cycle's
// own DONE would have closed it, which in every cycle is before the next CLK edge (the clock
// period holds the macro's whole cycle); A moves only at that edge or a later one. A reset that
// falls after DONE finds GO already low and the cycle ending as a normal one does.
//
// ctrl/build.sh (make ctrl) synthesises it with ctrl/synth.ys onto the IHP sg13g2 standard cells
// and writes the netlist as SPICE for the transistor-level benches. Its benches: ctrl/tb/ (Icarus,
// around the real-number model) and the write bench's reset in mid-write (benches/stimulus.py).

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
    // active-low clear. DONE clears only while begun is high, so the clear lets go as soon as begun
    // has fallen, well before DONE falls: DONE waits for precharge to restore RBL, which after a
    // write at ss 1.08 V 125 C comes within the GO flop's recovery time of the next edge. DONE must
    // be low when the next GO rises, or it clears that GO at once.
    logic clr_n, begun;
    assign clr_n = RST_N & ~(DONE & begun);

    // D = ME: GO rises on a CLK edge with ME high, and an edge with ME low loads 0 (GO is already
    // low by then in every finished cycle). No feedback from GO, so GO's only load is the pin.
    always_ff @(posedge CLK or negedge clr_n) begin
        if (!clr_n) GO <= 1'b0;
        else        GO <= ME;
    end

    // begun: set at every edge and cleared with GO, so that DONE's clear ends once GO's has taken
    // hold; the clear gate loads this flop, not GO (with ME in its D, synthesis would merge it into
    // GO's flop). It falls with GO's flop state: the two flops share the clear.
    always_ff @(posedge CLK or negedge clr_n) begin
        if (!clr_n) begun <= 1'b0;
        else        begun <= 1'b1;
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
    // Address, data and write enable: cleared to 0 at a CLK rise while RST_N is low (synchronous, so
    // never under an open wordline: R6, above); else loaded on a CLK rise while ME is high, held
    // otherwise. No asynchronous reset on these flops.
    always_ff @(posedge CLK) begin
        if (!RST_N) begin
            A  <= '0;
            D  <= '0;
            WE <= 1'b0;
        end else if (ME) begin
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
