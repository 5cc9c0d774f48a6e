// ==============================================================================
// seg_ctrl_tb: segment control checks, alone and around the rail model
// ==============================================================================
`timescale 1ns / 1ps

// --- Priority table and legal codes ------------------------------------------
package seg_ctrl_table;

    // pump: the edge is a pumping one (every other edge; below 2.75 V, every edge)
    function automatic logic [3:0] decode(input logic [2:0] code,  // {c285, c280, c275}
                                          input bit pump);
        if (code[2])      return 4'b0000;
        else if (code[1]) return pump ? 4'b0001 : 4'b0000;
        else if (code[0]) return pump ? 4'b0011 : 4'b0000;
        else              return 4'b1111;
    endfunction

    function automatic bit legal(input logic [3:0] en);
        return en === 4'b0000 || en === 4'b0001 || en === 4'b0011 || en === 4'b1111;
    endfunction

endpackage

// --- One closed-loop case around the rail model ------------------------------
module loop_case #(
    parameter real   vdd_final    = 1.80,
    parameter real   load_base    = 10.0e-6,
    parameter real   load_peak    = 10.0e-6,     // from peak_start to peak_end
    parameter real   peak_start   = 2000.0,
    parameter real   peak_end     = 4000.0,
    parameter real   rail_low     = 2.70,
    parameter real   rail_high    = 2.90,
    parameter real   window_start = 1500.0,
    parameter real   window_end   = 4500.0,
    parameter real   run_end      = 6000.0,
    parameter string label        = ""
);
    import seg_ctrl_table::*;

    int failures = 0;
    bit done     = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL loop %s: %s", label, what);
    endtask

    // --- Model ---------------------------------------------------------------
    logic clk   = 1'b0;
    real  vdd   = 1.30;
    real  iload = load_base;

    real        rail;
    real        idd;
    logic       warm, c275, c280, c285, hold;
    logic [3:0] en;

    codalift_rail dut (
        .clk   (clk),
        .vdd   (vdd),
        .iload (iload),
        .rail  (rail),
        .idd   (idd),
        .warm  (warm),
        .c275  (c275),
        .c280  (c280),
        .c285  (c285),
        .en    (en),
        .hold  (hold)
    );

    // Clock edges fall on half nanoseconds, clear of the ramp's whole-nanosecond
    // steps, so that warm never falls in the same time step as a CK2 edge.
    initial begin
        #12.5;
        forever #25 clk = ~clk;
    end

    // --- Supply ramp and load ------------------------------------------------
    initial begin
        #50;
        repeat (200) begin
            #1 vdd = vdd + (vdd_final - 1.30) / 200.0;
        end
        vdd = vdd_final;
    end

    initial begin
        #(peak_start) iload = load_peak;
        #(peak_end - peak_start) iload = load_base;
    end

    // --- Legal enables, none while hold --------------------------------------
    bit illegal_seen = 1'b0, hold_drive_seen = 1'b0;

    always @(en or hold) begin
        #0.001;
        if (!legal(en) && !illegal_seen) begin
            illegal_seen = 1'b1;
            fail($sformatf("en = %b at %.3f ns is not a legal code", en, $realtime));
        end
        if (hold === 1'b1 && en !== 4'b0000 && !hold_drive_seen) begin
            hold_drive_seen = 1'b1;
            fail($sformatf("en = %b while hold = 1 at %.3f ns", en, $realtime));
        end
    end

    // --- Hold release: two CK2 edges after warm falls ------------------------
    // CK2 rises at every CLK edge, in the same time step.
    real warm_fall = -1.0;
    int  ck2_edges = 0;

    always @(negedge warm) begin
        if (warm_fall < 0.0) begin
            warm_fall = $realtime;
            #0.1;
            if (hold !== 1'b1) fail($sformatf("hold = %b just after warm fell", hold));
        end
    end

    always @(clk) begin
        if (warm_fall >= 0.0 && $realtime > warm_fall && ck2_edges < 2) begin
            ck2_edges++;
            #2;
            if (ck2_edges == 1 && hold !== 1'b1)
                fail($sformatf("hold = %b after the first CK2 edge past warm's fall",
                               hold));
            if (ck2_edges == 2 && hold !== 1'b0)
                fail($sformatf("hold = %b after the second CK2 edge past warm's fall",
                               hold));
        end
    end

    // --- Rail over the window ------------------------------------------------
    real rail_min = 1.0e9, rail_max = -1.0e9;
    int  samples  = 0;

    always #0.25 begin
        if ($realtime >= window_start && $realtime < window_end) begin
            rail_min = (rail < rail_min) ? rail : rail_min;
            rail_max = (rail > rail_max) ? rail : rail_max;
            samples++;
        end
    end

    // --- Verdict -------------------------------------------------------------
    initial begin
        #(run_end);
        if (warm_fall < 0.0)
            fail("warm never fell");
        else if (ck2_edges < 2)
            fail("fewer than two CK2 edges after warm fell");
        if (warm !== 1'b0 || hold !== 1'b0 || !legal(en))
            fail($sformatf("warm = %b hold = %b en = %b at the end of the run", warm, hold,
                           en));
        if (samples == 0)
            fail("no rail sample in the window");
        else if (rail_min < rail_low || rail_max > rail_high)
            fail($sformatf("rail %.4f..%.4f V over %.0f..%.0f ns, outside %.2f..%.2f V",
                           rail_min, rail_max, window_start, window_end,
                           rail_low, rail_high));
        $display("loop %s: rail %.4f..%.4f V over %.0f..%.0f ns", label, rail_min,
                 rail_max, window_start, window_end);
        done = 1'b1;
    end

endmodule

// --- Bench -------------------------------------------------------------------
module seg_ctrl_tb;
    import seg_ctrl_table::*;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // --- Segment control alone -----------------------------------------------
    logic       unit_clk  = 1'b0;
    logic       unit_warm = 1'b0;
    logic [2:0] code      = 3'b000;      // {c285, c280, c275}
    logic [3:0] unit_en;
    logic       unit_hold;

    seg_ctrl unit (
        .clk  (unit_clk),
        .warm (unit_warm),
        .c275 (code[0]),
        .c280 (code[1]),
        .c285 (code[2]),
        .en   (unit_en),
        .hold (unit_hold)
    );

    // The table's pumping edge: every other CK2 edge from warm's release
    bit unit_pump = 1'b0;
    always @(posedge unit_clk or posedge unit_warm) begin
        if (unit_warm) unit_pump <= 1'b0;
        else           unit_pump <= ~unit_pump;
    end

    task automatic expect_outputs(input logic [3:0] en_expected, input logic hold_expected,
                                  input string where);
        if (unit_en !== en_expected || unit_hold !== hold_expected)
            fail($sformatf("%s: en = %b hold = %b, expected en = %b hold = %b", where,
                           unit_en, unit_hold, en_expected, hold_expected));
    endtask

    // Rising edge 10 ns into the 25 ns cycle, falling edge 10 ns later.
    task automatic cycle;
        #10 unit_clk = 1'b1;
        #10 unit_clk = 1'b0;
        #5;
    endtask

    // Code set mid-cycle, registered at the next edge, checked after the edge and
    // again after the inputs have moved on.
    task automatic registered(input logic [2:0] value, input logic [2:0] next,
                              input string where);
        bit pump;
        code = value;
        pump = unit_pump;
        #10 unit_clk = 1'b1;
        #1 expect_outputs(decode(value, pump), 1'b0,
                          $sformatf("%s, code %b after its edge (pump %b)", where, value,
                                    pump));
        #9 unit_clk = 1'b0;
        #3 code = next;
        #1 expect_outputs(decode(value, pump), 1'b0,
                          $sformatf("%s, code %b after the inputs moved (pump %b)", where,
                                    value, pump));
        #1;
    endtask

    // Warm released mid-cycle: hold through the first edge, released at the second.
    task automatic release_warm(input string where);
        bit pump;
        unit_warm = 1'b0;
        #0.1 expect_outputs(4'b0000, 1'b1, $sformatf("%s, warm just released", where));
        #2;
        cycle();
        expect_outputs(4'b0000, 1'b1, $sformatf("%s, after the first edge", where));
        pump = unit_pump;
        cycle();
        expect_outputs(decode(code, pump), 1'b0,
                       $sformatf("%s, after the second edge", where));
    endtask

    // --- Legal enables, none while warm or hold ------------------------------
    bit monitoring = 1'b0, illegal_seen = 1'b0, hold_drive_seen = 1'b0, warm_seen = 1'b0;

    always @(unit_en or unit_hold or unit_warm) begin
        #0.001;
        if (monitoring) begin
            if (!legal(unit_en) && !illegal_seen) begin
                illegal_seen = 1'b1;
                fail($sformatf("alone: en = %b at %.3f ns is not a legal code", unit_en,
                               $realtime));
            end
            if (unit_hold === 1'b1 && unit_en !== 4'b0000 && !hold_drive_seen) begin
                hold_drive_seen = 1'b1;
                fail($sformatf("alone: en = %b while hold = 1 at %.3f ns", unit_en,
                               $realtime));
            end
            if (unit_warm === 1'b1 && (unit_hold !== 1'b1 || unit_en !== 4'b0000)
                && !warm_seen) begin
                warm_seen = 1'b1;
                fail($sformatf("alone: en = %b hold = %b while warm = 1 at %.3f ns",
                               unit_en, unit_hold, $realtime));
            end
        end
    end

    // --- Closed-loop cases ---------------------------------------------------
    loop_case #(.vdd_final(1.62), .load_base(10.0e-6),  .load_peak(10.0e-6),
                .label("vdd 1.62 V, 10 uA"))          loop_162_low  ();
    loop_case #(.vdd_final(1.62), .load_base(100.0e-6), .load_peak(100.0e-6),
                .label("vdd 1.62 V, 100 uA"))         loop_162_high ();
    loop_case #(.vdd_final(1.62), .load_base(10.0e-6),  .load_peak(100.0e-6),
                .rail_low(2.65), .rail_high(2.95), .window_end(6000.0),
                .label("vdd 1.62 V, 10-100-10 uA"))   loop_162_step ();
    loop_case #(.vdd_final(1.80), .load_base(10.0e-6),  .load_peak(10.0e-6),
                .label("vdd 1.80 V, 10 uA"))          loop_180_low  ();
    loop_case #(.vdd_final(1.80), .load_base(100.0e-6), .load_peak(100.0e-6),
                .label("vdd 1.80 V, 100 uA"))         loop_180_high ();
    loop_case #(.vdd_final(1.80), .load_base(10.0e-6),  .load_peak(100.0e-6),
                .rail_low(2.65), .rail_high(2.95), .window_end(6000.0),
                .label("vdd 1.80 V, 10-100-10 uA"))   loop_180_step ();
    loop_case #(.vdd_final(1.98), .load_base(10.0e-6),  .load_peak(10.0e-6),
                .label("vdd 1.98 V, 10 uA"))          loop_198_low  ();
    loop_case #(.vdd_final(1.98), .load_base(100.0e-6), .load_peak(100.0e-6),
                .label("vdd 1.98 V, 100 uA"))         loop_198_high ();
    loop_case #(.vdd_final(1.98), .load_base(10.0e-6),  .load_peak(100.0e-6),
                .rail_low(2.65), .rail_high(2.95), .window_end(6000.0),
                .label("vdd 1.98 V, 10-100-10 uA"))   loop_198_step ();

    // --- Sequence ------------------------------------------------------------
    initial begin
        // power-up reset
        #1 unit_warm = 1'b1;
        #0.1 expect_outputs(4'b0000, 1'b1, "power-up, warm asserted");
        monitoring = 1'b1;
        #5;

        // clocked while warm, with the all-segment code
        repeat (3) cycle();
        expect_outputs(4'b0000, 1'b1, "warm held over three edges");
        release_warm("power-up release");

        // every code, from every code
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                registered(from[2:0], to[2:0], $sformatf("decode %b to %b", from[2:0],
                                                         to[2:0]));
                registered(to[2:0], from[2:0], $sformatf("decode %b to %b", from[2:0],
                                                         to[2:0]));
            end

        // warm re-asserted while clk is high
        code = 3'b000;
        cycle();
        #10 unit_clk = 1'b1;
        #5 unit_warm = 1'b1;
        #0.1 expect_outputs(4'b0000, 1'b1, "warm re-asserted, clk high");
        #4.9 unit_clk = 1'b0;
        repeat (2) cycle();
        #5 release_warm("release after clk-high warm");

        // warm re-asserted while clk is low, then a pulse shorter than a cycle
        cycle();
        #3 unit_warm = 1'b1;
        #0.1 expect_outputs(4'b0000, 1'b1, "warm re-asserted, clk low");
        #1.9 release_warm("release of a short warm pulse");

        // both decisions after a release, on a pumping edge and the one after it
        code = 3'b010;
        if (!unit_pump) cycle();
        cycle();
        expect_outputs(4'b0001, 1'b0, "code 010 after the last release, pumping edge");
        cycle();
        expect_outputs(4'b0000, 1'b0, "code 010 after the last release, the next edge");
        monitoring = 1'b0;

        // closed-loop cases
        wait (loop_162_low.done && loop_162_high.done && loop_162_step.done
              && loop_180_low.done && loop_180_high.done && loop_180_step.done
              && loop_198_low.done && loop_198_high.done && loop_198_step.done);
        failures += loop_162_low.failures + loop_162_high.failures + loop_162_step.failures
                  + loop_180_low.failures + loop_180_high.failures + loop_180_step.failures
                  + loop_198_low.failures + loop_198_high.failures + loop_198_step.failures;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
