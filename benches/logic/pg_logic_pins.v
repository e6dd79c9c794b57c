// PaceGuard logic with one scalar pin a bit, for ngspice's d_cosim.
// The synthesised gate netlist (build/logic/pg_logic.v) runs in Icarus inside the whole-circuit benches; d_cosim
// takes its inputs and outputs in port order, so every bus bit gets its own port here.
`timescale 1ns/1ps
module pg_logic_pins (
    input  clk,
    input  ready,
    input  stim,
    input  test,
    input  tc0, tc1, tc2, tc3, tc4, tc5, tc6, tc7, tc8, tc9,
    output pulse,
    output bal_en,
    output balance,
    output reset_n
);
    pg_logic core (
        .clk(clk), .ready(ready), .stim(stim), .test(test),
        .tc({tc9, tc8, tc7, tc6, tc5, tc4, tc3, tc2, tc1, tc0}),
        .pulse(pulse), .bal_en(bal_en), .balance(balance)
    );
    // the logic's internal reset, for the benches to probe
    assign reset_n = core.reset_n;
endmodule
