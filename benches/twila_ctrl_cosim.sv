`timescale 1ns / 1ps

// d_cosim sees one input and one output vector, first node the most significant bit.
// The shim counts in the top module's time unit, so the timescale above must stay.
module twila_ctrl_cosim (
    input  logic [11:0] bus,
    output logic [10:0] code
);

    logic       clk;
    logic       rst_n;
    logic       cfg_we;
    logic       cfg_addr;
    logic [7:0] cfg_wdata;
    logic [7:0] cfg_rdata;

    assign {clk, rst_n, cfg_we, cfg_addr, cfg_wdata} = bus;

    twila_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .cfg_we    (cfg_we),
        .cfg_addr  (cfg_addr),
        .cfg_wdata (cfg_wdata),
        .cfg_rdata (cfg_rdata),
        .gain      (code[3:0]),
        .slope     (code[7:4]),
        .sel_ptat  (code[8]),
        .sel_idiff (code[9]),
        .pd        (code[10])
    );

endmodule
