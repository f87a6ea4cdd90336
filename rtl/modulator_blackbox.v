// Modulator macro, black box for synthesis

`default_nettype none

// bit is a SystemVerilog keyword, so its port name is escaped.
(* blackbox *)
module modulator (
    inout  wire vdda,
    inout  wire vddd,
    inout  wire vss,
    input  wire inp,
    input  wire inn,
    input  wire vrefp,
    input  wire vrefn,
    input  wire vcm,
    input  wire ibias,
    input  wire clk,
    input  wire pd,
    input  wire rst,
    output wire \bit
);
endmodule

`default_nettype wire
