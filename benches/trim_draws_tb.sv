// decml trim draws (tools/trim_draws.py): rtl/trim_fsm.sv on model/replica_model.sv, one trim a
// mismatch draw, twice side by side: VREF with the corner's time constant TAU, and settled at
// once (TAU 1 ps). After each trim and an idle, one more search holds VREF as the word's latches
// would. +draws=FILE gives the step's timing and each draw's levels, offset and tap errors; prints
// a line "draw N code flag v_held code_settled flag_settled v_held_settled" for each.
`timescale 1ns / 1ps
module trim_draws_tb #(
    parameter real VDD      = 1.2,   // V, the corner's supply
    parameter real TAU      = 6.9,   // ns, VREF's time constant at the corner
    parameter real T_DECIDE = 1.0    // ns, SLE rise to the replica's decision at the corner
);
    localparam real TCY   = 2.5;     // ns, the datasheet's cycle
    localparam real T_SLE = 1.6;     // ns, SLE high, as the trim bench's
    localparam int  IDLE  = 40;      // cycles from a trim's end to the reading search

    logic clk, rst_n, start, sle;
    real  v_match, v_miss, vos;
    real  tap_err [16];

    logic       swap [2];
    logic [3:0] code [2];
    logic       done [2];
    logic       flag [2];
    logic       decide [2];
    real        v_held [2];

    initial clk = 1'b0;
    always #(TCY / 2.0) clk = ~clk;

    for (genvar i = 0; i < 2; i++) begin : g_loop
        trim_fsm u_fsm (
            .clk(clk), .rst_n(rst_n), .start(start), .decide(decide[i]),
            .swap(swap[i]), .code(code[i]), .done(done[i]), .flag(flag[i])
        );
        replica_model #(
            .VDD(VDD), .TAU(i == 0 ? TAU : 0.001), .T_DECIDE(T_DECIDE)
        ) u_rep (
            .sle(sle), .swap(swap[i]), .code(code[i]), .v_match(v_match), .v_miss(v_miss),
            .vos(vos), .tap_err(tap_err), .decide(decide[i]), .v_held(v_held[i])
        );
    end

    int    fd, n, ndraw, settle, searches, step;
    real   r;
    string fname;

    task automatic bad_file(input string what);
        $display("tb_error = draws file: %s", what);
        $fatal(1, "trim_draws_tb: %s", what);
    endtask

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        sle = 1'b0;
        v_match = 0.0;
        v_miss = 0.0;
        vos = 0.0;
        foreach (tap_err[k]) tap_err[k] = 0.0;
        if (!$value$plusargs("draws=%s", fname)) bad_file("no +draws=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) bad_file("cannot open");
        n = $fscanf(fd, "%d %d %d %d", settle, searches, step, ndraw);
        if (n != 4 || settle < 1 || searches < 1 || step < settle + searches || ndraw < 1)
            bad_file("header");
        #(10.0 * TCY) rst_n = 1'b1;
        #(100.0 * TCY);
        for (int d = 0; d < ndraw; d++) begin
            n = $fscanf(fd, "%f %f %f", v_match, v_miss, vos);
            if (n != 3) bad_file("levels");
            for (int k = 0; k < 16; k++) begin
                n = $fscanf(fd, "%f", r);
                if (n != 1) bad_file("tap errors");
                tap_err[k] = r;
            end
            @(negedge clk) start = 1'b1;
            @(posedge clk);
            for (int k = 0; k < 8 * step; k++) begin
                if (k % step >= settle && k % step < settle + searches) sle = 1'b1;
                #0.2;
                if (k == 0) start = 1'b0;
                #(T_SLE - 0.2) sle = 1'b0;
                @(posedge clk);
            end
            repeat (IDLE) @(posedge clk);
            sle = 1'b1;                      // a search: VREF held on the trimmed code
            #(T_SLE) sle = 1'b0;
            @(posedge clk);
            $display("draw %0d %0d %0d %.6f %0d %0d %.6f", d, code[0], flag[0], v_held[0],
                     code[1], flag[1], v_held[1]);
            if (done[0] !== 1'b1 || done[1] !== 1'b1) $display("tb_error = draw %0d not done", d);
        end
        $fclose(fd);
        $display("tb_draws = %0d", ndraw);
        $finish;
    end
endmodule
