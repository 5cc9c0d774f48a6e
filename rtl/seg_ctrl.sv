// seg_ctrl: Codalift segment control (the automatic driving buffer's decision logic).
//
// At each rising edge of clk (CK2, a pulse at every CLK edge, 25 ns apart) the three
// comparator decisions are registered and decoded by priority into the segment enables:
//   c285 = 1            -> en = 4'b0000  (rail above 2.85 V: no segment drives)
//   else c280 = 1       -> en = 4'b0001  (EN1 only)
//   else c275 = 1       -> en = 4'b0011  (EN1, EN2)
//   else                -> en = 4'b1111  (all four)
// Every input code, inconsistent ones included (c285 = 1 with c275 = 0), falls into one
// of these four rows, because the decode is a priority chain.
//
// warm (from the warm-up comparator, active high) resets everything asynchronously:
// hold = 1 and en = 0000 while warm = 1. After warm falls, hold stays 1 through the
// first clk rising edge and falls at the second. en is also held at 0000 until the edge
// at which hold falls, so a segment never drives while hold = 1.
//
// The decode sits before the registers: en and hold come straight from flip-flops and
// are glitch-free. en[3] and en[2] carry the same value but are kept as two flip-flops,
// so that each output pin has its own flop (no output is a copy of another net).
module seg_ctrl (
    input  logic       clk,   // CK2: register on its rising edge
    input  logic       warm,  // asynchronous reset, active high
    input  logic       c275,  // rail above 2.75 V
    input  logic       c280,  // rail above 2.80 V
    input  logic       c285,  // rail above 2.85 V
    output logic [3:0] en,    // segment enables, en[0] is EN1
    output logic       hold   // warm-up hold
);

    // Two-stage release of hold: both stages are set by warm; zeros shift in.
    logic hold_q1;

    // Decoded segment count for the next edge (the four legal rows only).
    logic [3:0] en_next;

    always_comb begin
        if (hold_q1)   en_next = 4'b0000;  // hold still 1 after this edge
        else if (c285) en_next = 4'b0000;
        else if (c280) en_next = 4'b0001;
        else if (c275) en_next = 4'b0011;
        else           en_next = 4'b1111;
    end

    always_ff @(posedge clk or posedge warm) begin
        if (warm) begin
            hold_q1 <= 1'b1;
            hold    <= 1'b1;
        end else begin
            hold_q1 <= 1'b0;
            hold    <= hold_q1;
        end
    end

    // One flop per output bit, each in its own register, so no output is a copy of
    // another net (the build script marks the flops keep, so the synthesiser does not
    // merge en[3] into en[2]).
    always_ff @(posedge clk or posedge warm) begin
        if (warm) en[0] <= 1'b0;
        else      en[0] <= en_next[0];
    end

    always_ff @(posedge clk or posedge warm) begin
        if (warm) en[1] <= 1'b0;
        else      en[1] <= en_next[1];
    end

    always_ff @(posedge clk or posedge warm) begin
        if (warm) en[2] <= 1'b0;
        else      en[2] <= en_next[2];
    end

    always_ff @(posedge clk or posedge warm) begin
        if (warm) en[3] <= 1'b0;
        else      en[3] <= en_next[3];
    end

endmodule
