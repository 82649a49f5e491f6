// decml trim_rtl reset test (Icarus): rtl/trim_fsm.sv with its inputs unknown or toggling while
// rst_n is asserted and released, once from power-up and once in the middle of a trim. Every
// output bit that reads X or Z at any sample after the reset counts once.
// Prints reset_unknown_outputs (of 7: swap, code[3:0], done, flag) and reset_samples.
`timescale 1ns / 1ps
module trim_reset_tb;
    localparam real TCY = 2.5;   // ns, the datasheet's cycle

    logic       clk = 1'b0;
    logic       rst_n, start, decide;
    logic       swap, done, flag;
    logic [3:0] code;
    logic [6:0] unknown = '0;    // an output bit seen X or Z after a reset
    int         samples = 0;

    trim_fsm u_fsm (.clk, .rst_n, .start, .decide, .swap, .code, .done, .flag);

    always #(TCY / 2.0) clk = ~clk;

    task automatic sample();
        logic [6:0] o;
        o = {swap, code, done, flag};
        for (int b = 0; b < 7; b++)
            if (o[b] === 1'bx || o[b] === 1'bz) unknown[b] = 1'b1;
        samples++;
    endtask

    initial begin
        // Power-up: everything unknown, the clock running.
        rst_n  = 1'bx;
        start  = 1'bx;
        decide = 1'bx;
        repeat (3) @(posedge clk);
        // Reset asserted between edges, inputs unknown, then toggling.
        #0.7 rst_n = 1'b0;
        for (int k = 0; k < 6; k++) begin
            @(negedge clk);
            start  = (k % 3 == 0) ? 1'bx : k[0];
            decide = (k % 2 == 0) ? 1'bx : ~k[1];
            #0.1 sample();                       // outputs during reset
        end
        // Release with START low and DECIDE still unknown; the FSM idles on its reset state.
        @(negedge clk) start = 1'b0;
        #0.3 rst_n = 1'b1;
        for (int k = 0; k < 10; k++) begin
            @(posedge clk) #0.2 sample();
            decide = (k % 2 == 0) ? 1'bx : 1'b1;
        end
        // A trim, DECIDE toggling; reset in its second step, the inputs going unknown.
        @(negedge clk) start = 1'b1;
        decide = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (8) begin
            @(negedge clk) decide = ~decide;
        end
        #0.4 rst_n = 1'b0;
        start  = 1'bx;
        decide = 1'bx;
        repeat (3) begin
            @(posedge clk) #0.2 sample();
        end
        @(negedge clk) start = 1'b0;
        #0.3 rst_n = 1'b1;
        for (int k = 0; k < 10; k++) begin
            @(posedge clk) #0.2 sample();
            decide = (k % 2 == 0) ? 1'bx : 1'b0;
        end
        $display("reset_samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
