// calctl behind one input and one output vector, since vlnggen reorders separate ports.
module calctl_cosim (
    input  logic [2:0]  din,   // {cmp, rst_n, clk}
    output logic [15:0] dout   // {sat, done, cmfb_pre, cmp_sel, pre_az, pre_en, in_ref, in_short, fup, fen, half, trim[4:0]}
);
    logic [4:0] trim;
    logic half, fen, fup, in_short, in_ref, pre_en, pre_az, cmp_sel, cmfb_pre, done, sat;

    calctl u_calctl (
        .clk(din[0]), .rst_n(din[1]), .cmp(din[2]),
        .trim, .half, .fen, .fup, .in_short, .in_ref, .pre_en, .pre_az, .cmp_sel,
        .cmfb_pre, .done, .sat
    );

    assign dout = {sat, done, cmfb_pre, cmp_sel, pre_az, pre_en, in_ref, in_short, fup, fen, half, trim};
endmodule
