// Keesh logic stand-in with six unknown output bits
`timescale 1ns / 1ps

module keesh_logic (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       early,
    output logic [8:0] code,
    output logic       vctrl_preset,
    output logic       lock,
    output logic       cal_fail,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata
);

    // Float code[8:5], leave cal_fail unknown and reg_rdata[0] unknown for 3 ns
    logic read_low = 1'bx;

    initial #3 read_low = 1'b0;

    assign code         = {4'bzzzz, 5'd0};
    assign vctrl_preset = 1'b0;
    assign lock         = 1'b1;
    assign cal_fail     = 1'bx;
    assign reg_rdata    = {7'd0, read_low};

endmodule
