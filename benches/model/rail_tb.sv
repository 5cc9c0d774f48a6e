// ==============================================================================
// rail_tb: the rail model at one load, regulate's start
// ==============================================================================
`timescale 1ns / 1ps

module rail_tb;

    // --- Run settings, from plusargs ------------------------------------------
    real vdd_final    = 1.80;
    real load         = 100.0e-6;
    real window_start = 1500.0;
    real window_end   = 3500.0;
    real t_step       = 0.25;

    // --- Stimulus ----------------------------------------------------------------
    logic clk = 1'b0;
    real  vdd = 1.30;
    real  iload;

    real        rail;
    real        idd;
    logic       warm, c275, c280, c285, hold;
    logic [3:0] en;

    codalift_rail #(
`ifdef RAIL_PARAMS
        `include "rail_params.svh"
`else
        .rail_start (2.80)
`endif
    ) dut (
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

    always #25 clk = ~clk;

    // VDD: 1.30 V with the IP in warm-up, then to its corner value in 200 ns
    initial begin
        if (!$value$plusargs("vdd=%f", vdd_final))   $fatal(1, "rail_tb: +vdd= is missing");
        if (!$value$plusargs("iload=%f", load))      $fatal(1, "rail_tb: +iload= is missing");
        iload = load;
        #50;
        repeat (200) begin
            #1 vdd = vdd + (vdd_final - 1.30) / 200.0;
        end
        vdd = vdd_final;
    end

    // --- Measures over the window ---------------------------------------------
    real rail_sum = 0.0, rail_low = 1.0e9, rail_high = -1.0e9;
    real power_in = 0.0, power_out = 0.0, segment_sum = 0.0;
    int  count = 0;

    always #(t_step) begin
        if ($realtime >= window_start && $realtime < window_end) begin
            rail_sum    += rail;
            rail_low     = (rail < rail_low)  ? rail : rail_low;
            rail_high    = (rail > rail_high) ? rail : rail_high;
            power_in    += vdd * idd;
            power_out   += rail * iload;
            segment_sum += $countones(en);
            count++;
        end
    end

    // +window_end= (ns) shortens the window to the transistor run's
    initial begin
        void'($value$plusargs("window_end=%f", window_end));
        #(window_end + 1.0);
        if (count == 0) $fatal(1, "rail_tb: no sample in the window");
        $display("model_rail_mean_v = %.6f", rail_sum / count);
        $display("model_rail_min_v = %.6f", rail_low);
        $display("model_rail_max_v = %.6f", rail_high);
        $display("model_ripple_mv = %.3f", (rail_high - rail_low) * 1.0e3);
        $display("model_idd_ua = %.3f", power_in / count / vdd_final * 1.0e6);
        $display("model_efficiency_pct = %.3f", 100.0 * power_out / power_in);
        $display("model_seg_mean = %.4f", segment_sum / count);
        $finish;
    end

endmodule
