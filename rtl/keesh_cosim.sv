// Keesh logic for d_cosim
`timescale 1ns / 1ps

module keesh_cosim (
    input  logic [15:0] inputs,
    output logic [19:0] outputs
);

    keesh_logic loop_logic (
        .clk_div      (inputs[15]),
        .rst_n        (inputs[14]),
        .early        (inputs[13]),
        .reg_we       (inputs[12]),
        .reg_addr     (inputs[11:8]),
        .reg_wdata    (inputs[7:0]),
        .code         (outputs[19:11]),
        .vctrl_preset (outputs[10]),
        .lock         (outputs[9]),
        .cal_fail     (outputs[8]),
        .reg_rdata    (outputs[7:0])
    );

endmodule
