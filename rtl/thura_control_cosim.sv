// THURA access control for d_cosim

// One vector each way, because vlnggen orders scalar ports its own way
module thura_control_cosim (
    input  logic [24:0] ctl_in,
    output logic [25:0] ctl_out
);

    thura_control control (
        .clk   (ctl_in[24]),
        .rst_n (ctl_in[23]),
        .men   (ctl_in[22]),
        .we    (ctl_in[21]),
        .re    (ctl_in[20]),
        .a     (ctl_in[19:16]),
        .d     (ctl_in[15:0]),
        .a_q   (ctl_out[25:22]),
        .d_q   (ctl_out[21:6]),
        .wlen  (ctl_out[5]),
        .rwlen (ctl_out[4]),
        .wen   (ctl_out[3]),
        .pre_n (ctl_out[2]),
        .slp   (ctl_out[1]),
        .len   (ctl_out[0])
    );

endmodule
