// d_cosim pins, most significant bit first
// in:  clk rst_n cal_cmp dout
// out: code[4:0] rep_rst rep_chg cal_en int_rst cal_done cal_fail
module cal_sar_cosim (
    input  logic [3:0]  in,
    output logic [10:0] out
);

    cal_sar sar (
        .clk      (in[3]),
        .rst_n    (in[2]),
        .cal_cmp  (in[1]),
        .dout     (in[0]),
        .code     (out[10:6]),
        .rep_rst  (out[5]),
        .rep_chg  (out[4]),
        .cal_en   (out[3]),
        .int_rst  (out[2]),
        .cal_done (out[1]),
        .cal_fail (out[0])
    );

endmodule
