// Vector wrapper of fesk_cal for the ngspice d_cosim model.

module fesk_cal_cosim (
    input  wire [2:0]  in_vec,   // {clk, pd, cmp}
    output wire [11:0] out_vec   // {trim[5:0], park, swap, cmp_en, s2_reset, ready, sat}
);

    fesk_cal cal (
        .clk      (in_vec[2]),
        .pd       (in_vec[1]),
        .cmp      (in_vec[0]),
        .trim     (out_vec[11:6]),
        .park     (out_vec[5]),
        .swap     (out_vec[4]),
        .cmp_en   (out_vec[3]),
        .s2_reset (out_vec[2]),
        .ready    (out_vec[1]),
        .sat      (out_vec[0])
    );

endmodule
