// acrx_bist for d_cosim

module acrx_bist_cosim (
    input  logic [3:0]  ins,
    output logic [18:0] outs
);

    // Pack the pins in netlist order, most significant bit first
    acrx_bist bist (
        .clk       (ins[3]),
        .rst_n     (ins[2]),
        .test_en   (ins[1]),
        .rx_data   (ins[0]),
        .tx_data   (outs[18]),
        .locked    (outs[17]),
        .err_flag  (outs[16]),
        .err_count (outs[15:8]),
        .checked   (outs[7:0])
    );

endmodule
