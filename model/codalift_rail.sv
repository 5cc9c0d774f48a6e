// ==============================================================================
// codalift_rail: real-number model of the regulated rail
// ==============================================================================
`timescale 1ns / 1ps

module codalift_rail #(
    // Defaults: an earlier circuit's typical corner; pass the corner's parameters
    // from the model bench

    // --- Charge into the rail a phase (C), at the trips, supply vdd_char ------
    parameter real vdd_char       =   1.800,
    parameter real q0             =  -0.044e-12,   // no segment, 2.80 V
    parameter real q1_275         =   1.776e-12,
    parameter real q1_280         =   1.684e-12,
    parameter real q1_285         =   1.628e-12,
    parameter real q2_275         =   5.313e-12,
    parameter real q2_280         =   5.123e-12,
    parameter real q2_285         =   4.979e-12,
    parameter real q4_270         =  12.165e-12,
    parameter real q4_275         =  12.226e-12,
    parameter real q4_280         =  12.349e-12,
    parameter real dq1_dvdd       =  -0.404e-12,   // C/V, 2.80 V
    parameter real dq2_dvdd       =  -2.104e-12,
    parameter real dq4_dvdd       =   2.124e-12,

    // --- Supply charge a phase (C), pump core, 2.80 V -------------------------
    parameter real qdd0           =   0.659e-12,
    parameter real qdd1           =   7.862e-12,
    parameter real qdd2           =  15.066e-12,
    parameter real qdd4           =  29.831e-12,
    parameter real idd_static     =  50.5e-6,      // A: bias, clkgen, comparators, warm-up, logic

    // --- Rail-referred thresholds (V) -----------------------------------------
    parameter real vth_275        =   2.750,
    parameter real vth_280        =   2.800,
    parameter real vth_285        =   2.849,

    // --- Rail loads inside the IP ---------------------------------------------
    parameter real g_divider      =   0.735e-6,    // S: divider draw over the rail

    // --- Timing against each CLK edge (ns) ------------------------------------
    parameter real t_phase        =  25.0,
    parameter real t_strobe       =   1.061,
    parameter real t_window_open  =   5.166,
    parameter real t_window       =  20.593,

    // --- Warm-up and precharge ------------------------------------------------
    // Trips set by the warm-up divider's ratio on VREF; the diode drop and
    // conductance are start-up figures only, not characterised.
    parameter real vref           =   1.200,
    parameter real v_warm_rise    =   1.20 * 15.0 / 12.0,
    parameter real v_warm_fall    =   1.20 * 14.0 / 12.0,
    parameter real v_diode        =   0.40,
    parameter real g_diode        =   1.0e-3,

    // --- Integration ----------------------------------------------------------
    parameter real c_rail         = 200.0e-12,     // the pixel array's rail capacitor
    parameter real t_step         =   0.25,        // ns
    parameter real rail_start     =   2.80
) (
    input  logic       clk,       // sensor clock, 20 MHz
    input  real        vdd,       // supply (V)
    input  real        iload,     // rail load (A)
    output real        rail,      // rail (V)
    output real        idd,       // supply current, phase average (A)
    output logic       warm,
    output logic       c275,
    output logic       c280,
    output logic       c285,
    output logic [3:0] en,
    output logic       hold
);

    // --- Charge a phase: piecewise linear in the rail, linear in the supply -----
    function automatic real interpolate(input real v, input real v_low, input real q_low,
                                        input real v_high, input real q_high);
        real share;
        share = (v - v_low) / (v_high - v_low);
        // held flat outside the measured levels: the segment current bounds the charge
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return q_low + share * (q_high - q_low);
    endfunction

    function automatic real charge(input int segments, input real v, input real supply);
        case (segments)
            0: return q0;
            1: return (v < 2.80 ? interpolate(v, 2.75, q1_275, 2.80, q1_280)
                                : interpolate(v, 2.80, q1_280, 2.85, q1_285))
                      + dq1_dvdd * (supply - vdd_char);
            2: return (v < 2.80 ? interpolate(v, 2.75, q2_275, 2.80, q2_280)
                                : interpolate(v, 2.80, q2_280, 2.85, q2_285))
                      + dq2_dvdd * (supply - vdd_char);
            default:
               return (v < 2.75 ? interpolate(v, 2.70, q4_270, 2.75, q4_275)
                                : interpolate(v, 2.75, q4_275, 2.80, q4_280))
                      + dq4_dvdd * (supply - vdd_char);
        endcase
    endfunction

    function automatic real supply_charge(input int segments);
        case (segments)
            0:       return qdd0;
            1:       return qdd1;
            2:       return qdd2;
            default: return qdd4;
        endcase
    endfunction

    // --- Warm-up comparator, 100 mV hysteresis --------------------------------
    initial warm = 1'b1;
    always @(vdd) begin
        if (warm && vdd > v_warm_rise)       warm = 1'b0;
        else if (!warm && vdd < v_warm_fall) warm = 1'b1;
    end

    // --- CK2: a pulse at every CLK edge ---------------------------------------
    logic ck2 = 1'b0;
    always @(clk) begin
        ck2 = 1'b1;
        #(t_strobe / 2.0) ck2 = 1'b0;
    end

    // --- Segment control: the product's RTL -----------------------------------
    seg_ctrl control (
        .clk  (ck2),
        .warm (warm),
        .c275 (c275),
        .c280 (c280),
        .c285 (c285),
        .en   (en),
        .hold (hold)
    );

    // --- Clocked comparators: strobed after CK2, held to the next strobe --------
    initial {c275, c280, c285} = 3'b000;
    always @(clk) begin
        #(t_strobe);
        c275 = (rail > vth_275);
        c280 = (rail > vth_280);
        c285 = (rail > vth_285);
    end

    // --- Pump window of each phase ---------------------------------------------
    // The window closes after the next CLK edge, so its edges are scheduled, not waited for.
    int   segments;
    logic window = 1'b0;
    always @(clk) begin
        window <= #(t_window_open) 1'b1;
        window <= #(t_window_open + t_window) 1'b0;
    end

    always @(posedge window) begin
        segments = hold ? 0 : (en[3] ? 4 : (en[1] ? 2 : (en[0] ? 1 : 0)));
        idd      = supply_charge(segments) / (t_phase * 1.0e-9) + idd_static;
    end

    // --- Rail: charge balance on the rail capacitor ----------------------------
    real i_pump;
    initial begin
        rail     = rail_start;
        idd      = idd_static;
        segments = 0;
    end

    always #(t_step) begin
        // the core's draw with nothing pumping is spread over the phase, and the rest
        // of the phase's charge flows while the window is open
        i_pump = q0 / (t_phase * 1.0e-9);
        if (window && segments > 0)
            i_pump += (charge(segments, rail, vdd) - q0) / (t_window * 1.0e-9);

        // precharge diode from the supply
        if (vdd - v_diode > rail)
            i_pump += g_diode * (vdd - v_diode - rail);

        rail += (i_pump - g_divider * rail - iload) * (t_step * 1.0e-9) / c_rail;
    end

endmodule
