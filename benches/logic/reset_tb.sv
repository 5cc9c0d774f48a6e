// ==============================================================================
// reset_tb: seg_ctrl outputs defined after warm, from unknown inputs
// ==============================================================================
`timescale 1ns / 1ps

module reset_tb;

    // Power-up: comparators unknown, warm unknown, clk idle low.
    logic       clk  = 1'b0;
    logic       warm;
    logic       c275, c280, c285;
    logic [3:0] en;
    logic       hold;

    int unknown_outputs = 0;
    int checks          = 0;

    seg_ctrl unit (
        .clk  (clk),
        .warm (warm),
        .c275 (c275),
        .c280 (c280),
        .c285 (c285),
        .en   (en),
        .hold (hold)
    );

    // --- Unknown output bits, X or Z, each counted ---------------------------
    task automatic count_unknown(input string where);
        logic [4:0] outputs;
        int         bits;
        outputs = {hold, en};
        bits    = 0;
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i])) bits++;
        if (bits > 0)
            $display("UNKNOWN %s: en = %b hold = %b", where, en, hold);
        unknown_outputs += bits;
        checks++;
    endtask

    task automatic cycle;
        #10 clk = 1'b1;
        #10 clk = 1'b0;
        #5;
    endtask

    // --- Sequence ------------------------------------------------------------
    initial begin
        // warm from unknown to asserted, inputs still unknown
        {c275, c280, c285} = 3'bxxx;
        #5 warm = 1'b1;
        #1 count_unknown("warm asserted, clk idle");

        // clocked in reset with unknown inputs
        repeat (2) begin
            cycle();
            count_unknown("clocked in reset, inputs unknown");
        end

        // defined inputs, then release through the hold edges
        {c285, c280, c275} = 3'b000;
        #5 count_unknown("inputs defined, warm still asserted");
        warm = 1'b0;
        #1 count_unknown("warm released");
        repeat (2) begin
            cycle();
            count_unknown("edge after release");
        end

        // each comparator code once
        for (int code = 0; code < 8; code++) begin
            {c285, c280, c275} = code[2:0];
            cycle();
            count_unknown($sformatf("edge with code %b", code[2:0]));
        end

        if (checks != 15) $fatal(1, "reset_tb: %0d checks made, 15 expected", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
