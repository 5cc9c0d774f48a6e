// ==============================================================================
// seg_ctrl: segment enables and warm-up hold from the comparators
// ==============================================================================
module seg_ctrl (
    input  logic       clk,    // CK2
    input  logic       warm,   // asynchronous reset
    input  logic       c275,
    input  logic       c280,
    input  logic       c285,
    output logic [3:0] en,     // en[0] is EN1
    output logic       hold
);

    logic       hold_q1;
    logic       pump_q;   // this edge's window may pump above 2.75 V
    logic       pump_d;   // a named net, so that the whole-IP decks can trace it
    logic [3:0] en_next;

    // --- Priority decode -----------------------------------------------------
    // en is held at 0000 until the edge at which hold falls, so no segment
    // drives while hold is 1. Below 2.75 V every window pumps; above it only
    // every other one, so one side pumps once a period and each of its codes
    // comes from a strobe taken after its previous window closed.
    always_comb begin
        if (hold_q1)   en_next = 4'b0000;
        else if (c285) en_next = 4'b0000;
        else if (c280) en_next = pump_q ? 4'b0001 : 4'b0000;
        else if (c275) en_next = pump_q ? 4'b0011 : 4'b0000;
        else           en_next = 4'b1111;
    end

    // --- Pumping window: every other edge ------------------------------------
    assign pump_d = ~pump_q;

    always_ff @(posedge clk or posedge warm) begin
        if (warm) pump_q <= 1'b0;
        else      pump_q <= pump_d;
    end

    // --- Two-stage hold release ----------------------------------------------
    always_ff @(posedge clk or posedge warm) begin
        if (warm) begin
            hold_q1 <= 1'b1;
            hold    <= 1'b1;
        end else begin
            hold_q1 <= 1'b0;
            hold    <= hold_q1;
        end
    end

    // --- Enable flops --------------------------------------------------------
    // One register per bit, each marked keep by the build: en[3] equals en[2]
    // but must stay a flop of its own, so no output pin is a copy of another net.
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
