// decml trim FSM as ngspice's d_cosim sees it: one input and one output vector (the first node of
// each vector in the deck's A line is the top bit), around rtl/trim_fsm.sv unchanged.
`timescale 1ns / 1ps
module trim_fsm_cosim (
    input  logic [3:0] i,   // clk rst_n start decide
    output logic [6:0] o    // swap code[3:0] done flag
);
    trim_fsm u (.clk(i[3]), .rst_n(i[2]), .start(i[1]), .decide(i[0]),
                .swap(o[6]), .code(o[5:2]), .done(o[1]), .flag(o[0]));
endmodule
