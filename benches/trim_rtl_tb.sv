// decml trim_rtl bench: rtl/trim_fsm.sv (its own parameters) closing the loop on
// model/replica_model.sv, one loop for each VREF time constant and decision time (tau_of, tdec_of),
// all on the same levels, offsets and tap errors. The host clocks at the datasheet's cycle and
// raises SLE on the SEARCHES edges after SETTLE cycles of each step (trim_fsm's header).
// +cases=FILE (benches/trim_rtl.py writes it) gives the step's timing, the cases and their
// expected steps; each check is CODE, SWAP, DONE or FLAG against it. Prints tb_checks and
// tb_failures.
`timescale 1ns / 1ps
module trim_rtl_tb;
    localparam int  NT    = 6;
    localparam real TCY   = 2.5;     // ns, the datasheet's cycle
    localparam real T_SLE = 1.6;     // ns, SLE high, as the trim bench's
    localparam int  IDLE  = 40;      // cycles from a trim's end to the next START
    localparam real T_CHK = 0.2;     // ns after an edge: outputs read

    // Loop i: VREF's time constant, ns, 2 to 10 with the extracted 6.5-9.1 among them ...
    function automatic real tau_of(input int i);
        case (i)
            0: return 2.0;
            1: return 4.0;
            2: return 6.5;
            3: return 9.1;
            4: return 10.0;
            default: return 9.1;
        endcase
    endfunction

    // ... and the comparator's decision after the SLE rise, ns: 1, or 3.2 as at ss_cold
    function automatic real tdec_of(input int i);
        return (i == 5) ? 3.2 : 1.0;
    endfunction

    logic clk, rst_n, start, sle;
    real  v_match, v_miss, vos;
    real  tap_err [16];

    logic       swap [NT];
    logic [3:0] code [NT];
    logic       done [NT];
    logic       flag [NT];
    logic       decide [NT];
    real        v_held [NT];

    initial clk = 1'b0;
    always #(TCY / 2.0) clk = ~clk;

    for (genvar i = 0; i < NT; i++) begin : g_loop
        trim_fsm u_fsm (
            .clk(clk), .rst_n(rst_n), .start(start), .decide(decide[i]),
            .swap(swap[i]), .code(code[i]), .done(done[i]), .flag(flag[i])
        );
        replica_model #(
            .VDD(1.2), .N_BOTTOM(18), .N_STRING(100), .TAU(tau_of(i)), .T_HOLD(0.4),
            .T_DECIDE(tdec_of(i)), .K_JOIN(0.1), .CN_STEP(0.018)
        ) u_rep (
            .sle(sle), .swap(swap[i]), .code(code[i]), .v_match(v_match), .v_miss(v_miss),
            .vos(vos), .tap_err(tap_err), .decide(decide[i]), .v_held(v_held[i])
        );
    end

    int  fd, n, a, b, e, ncase, ntau, checks, failures;
    int  settle, searches, step;     // the step: SETTLE cycles, SEARCHES SLE rises, STEP in all
    int  e_code [NT];
    int  e_flag [NT];
    int  e_flag1 [NT];               // FLAG in the second search: the first search's
    int  e_step [NT][8];
    real tau_f, r;
    string fname;

    // An unknown bit never equals the expected value.
    task automatic check(input int c, input int t, input string what, input logic [3:0] got,
                         input int want);
        checks++;
        if (got !== 4'(want)) begin
            failures++;
            if (failures <= 20)
                $display("FAIL case %0d loop %0d (tau %0.1f ns, decision %0.1f ns): %s = %b, expected %0d at %0t; last held VREF %0.4f V",
                         c, t, tau_of(t), tdec_of(t), what, got, want, $realtime, v_held[t]);
        end
    endtask

    task automatic bad_file(input string what);
        $display("tb_error = cases file: %s", what);
        $fatal(1, "trim_rtl_tb: %s", what);
    endtask

    initial begin
        checks = 0;
        failures = 0;
        rst_n = 1'b0;
        start = 1'b0;
        sle = 1'b0;
        v_match = 0.0;
        v_miss = 0.0;
        vos = 0.0;
        foreach (tap_err[k]) tap_err[k] = 0.0;
        if (!$value$plusargs("cases=%s", fname)) bad_file("no +cases=FILE");
        fd = $fopen(fname, "r");
        if (fd == 0) bad_file("cannot open");
        n = $fscanf(fd, "%d", ntau);
        if (n != 1 || ntau != NT) bad_file("loop count");
        for (int t = 0; t < NT; t++) begin
            n = $fscanf(fd, "%f %f", tau_f, r);
            if (n != 2 || tau_f != tau_of(t) || r != tdec_of(t)) bad_file("loop list");
        end
        n = $fscanf(fd, "%d %d %d", settle, searches, step);
        if (n != 3 || settle < 1 || searches < 1 || step < settle + searches) bad_file("step");
        n = $fscanf(fd, "%d", ncase);
        if (n != 1 || ncase < 1) bad_file("case count");

        // Reset, then VREF settles on the reset code from power-up.
        #(10.0 * TCY) rst_n = 1'b1;
        #(100.0 * TCY);

        for (int c = 0; c < ncase; c++) begin
            n = $fscanf(fd, "%f %f %f", v_match, v_miss, vos);
            if (n != 3) bad_file("levels");
            for (int k = 0; k < 16; k++) begin
                n = $fscanf(fd, "%f", r);
                if (n != 1) bad_file("tap errors");
                tap_err[k] = r;
            end
            for (int t = 0; t < NT; t++) begin
                n = $fscanf(fd, "%d %d %d", a, b, e);
                if (n != 3) bad_file("expected code");
                e_code[t] = a;
                e_flag[t] = b;
                e_flag1[t] = e;
                for (int s = 0; s < 8; s++) begin
                    n = $fscanf(fd, "%d", a);
                    if (n != 1) bad_file("expected steps");
                    e_step[t][s] = a;
                end
            end

            @(negedge clk) start = 1'b1;
            @(posedge clk);                  // the trim's first edge
            for (int k = 0; k < 8 * step; k++) begin
                if (k % step >= settle && k % step < settle + searches) sle = 1'b1;   // searches
                #(T_CHK);
                if (k == 0) start = 1'b0;
                for (int t = 0; t < NT; t++) begin
                    check(c, t, "done", {3'b0, done[t]}, 0);
                    if (k % step == 0) begin
                        check(c, t, $sformatf("code in step %0d", k / step), code[t],
                              e_step[t][k / step]);
                        check(c, t, $sformatf("swap in step %0d", k / step), {3'b0, swap[t]},
                              (k / step >= 4) ? 1 : 0);
                        check(c, t, $sformatf("flag in step %0d", k / step), {3'b0, flag[t]},
                              (k / step >= 4) ? e_flag1[t] : 0);
                    end
                end
                #(T_SLE - T_CHK) sle = 1'b0;
                @(posedge clk);
            end
            #(T_CHK);
            for (int t = 0; t < NT; t++) begin
                check(c, t, "done at the end", {3'b0, done[t]}, 1);
                check(c, t, "code at the end", code[t], e_code[t]);
                check(c, t, "flag at the end", {3'b0, flag[t]}, e_flag[t]);
                check(c, t, "swap at the end", {3'b0, swap[t]}, 0);
            end
            repeat (IDLE) @(posedge clk);
        end
        $fclose(fd);
        $display("tb_cases = %0d", ncase);
        $display("tb_checks = %0d", checks);
        $display("tb_failures = %0d", failures);
        $finish;
    end
endmodule
