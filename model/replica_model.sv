// decml trim loop, analog side: ref4's string and mux, VREF's lag onto the bank's hold caps, and
// the replica's average, held reference and swapped comparator (blocks/ref4.sp,
// blocks/replica.sp). Real-number model; volts and ns. The equations:
//   tap(c)  = VDD (N_BOTTOM + c) / N_STRING + tap_err[c]
//   VREF(t) = tap(CODE) + (VREF(t_c) - tap(CODE)) exp(-(t - t_c) / TAU),  t_c: CODE's last change
//   V_avg   = (V_MATCH + V_MISS) / 2                              rows M and X joined
//   V_CN    = VREF(t_sle + T_HOLD) - CN_STEP VDD                  held, stepped at the rows' SAE
//   CP - CQ = (1 - K_JOIN) (V_avg - V_CN)                         joins onto the preset nodes
//   INP - INN = SWAP ? -(CP - CQ) : (CP - CQ);  MATCH = INP - INN > VOS
//   DECIDE  = SWAP ? !MATCH : MATCH, taken at t_sle + T_DECIDE and held to the next decision
`timescale 1ns / 1ps
module replica_model #(
    parameter real VDD      = 1.2,    // V; ref4 is ratiometric to it
    parameter int  N_BOTTOM = 18,     // units under tap 0: window 0.18-0.33 VDD
    parameter int  N_STRING = 100,    // units in the string: LSB 0.01 VDD
    parameter real TAU      = 6.9,    // ns, VREF onto 64 hold caps; schematic 6.0-7.9, extracted 6.5-9.1
    parameter real T_HOLD   = 0.4,    // ns, SLE rise to EN_IN: the hold switches open
    parameter real T_DECIDE = 1.0,    // ns, SLE rise to the comparator's decision (3.2 at ss_cold)
    parameter real K_JOIN   = 0.1,    // share of the VREF preset left on CP and CQ after the joins
    parameter real CN_STEP  = 0.018   // per VDD: CN's step down at the rows' SAE (trim target, R9)
) (
    input  logic       sle,           // search enable from the host
    input  logic       swap,          // comparator inputs exchanged
    input  logic [3:0] code,          // ref4 tap
    input  real        v_match,       // V, row M's frozen ML_b
    input  real        v_miss,        // V, row X's frozen ML_b
    input  real        vos,           // V, comparator offset: MATCH when INP - INN > VOS
    input  real        tap_err [16],  // V, each tap's error (mismatch draws)
    output logic       decide,        // average above the held reference, held to the next decision
    output real        v_held         // V, VREF held at the last search's EN_IN
);
    real t_c;       // ns, CODE's last change
    real v_c;       // V, VREF at that change
    int  sel;       // tap on the mux

    function automatic real tap(input int c);
        return VDD * real'(N_BOTTOM + c) / real'(N_STRING) + tap_err[c];
    endfunction

    function automatic real vref_at(input real t);
        return tap(sel) + (v_c - tap(sel)) * $exp(-(t - t_c) / TAU);
    endfunction

    initial begin
        t_c    = 0.0;
        v_c    = 0.0;       // string and bank discharged at power-up
        sel    = 8;         // the FSM's reset code
        decide = 1'b0;
        v_held = 0.0;
    end

    // Mux: a new tap; VREF starts its lag from where it is. An unknown code keeps the tap.
    always @(code) begin
        if (!$isunknown(code)) begin
            v_c = vref_at($realtime);
            t_c = $realtime;
            sel = int'(code);
        end
    end

    // A search: the hold switches open, then the comparator decides; DECIDE holds till the next.
    // Each SLE rise starts its own search, so a decision may come after the next rise.
    task automatic search();
        real  vh, dv, vin;
        logic match;
        #(T_HOLD);
        vh = vref_at($realtime);
        v_held = vh;
        #(T_DECIDE - T_HOLD);
        dv     = (1.0 - K_JOIN) * (0.5 * (v_match + v_miss) - (vh - CN_STEP * VDD));
        vin    = swap ? -dv : dv;
        match  = vin > vos;
        decide = swap ? !match : match;
    endtask

    always @(posedge sle) begin
        fork
            search();
        join_none
    end
endmodule
