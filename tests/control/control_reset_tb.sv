// THURA control reset test

`timescale 1ns/1ps

module control_reset_tb;

    localparam real PERIOD = 5.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real INPUT_DELAY = 0.3;
    localparam real SAMPLE_STEP = 0.25;
    localparam int REPORT_LIMIT = 20;

    // Every input starts unknown, as at power-up
    logic        clk;
    logic        rst_n;
    logic        men;
    logic        we;
    logic        re;
    logic [3:0]  a;
    logic [15:0] d;

    logic [3:0]  a_q;
    logic [15:0] d_q;
    logic        wlen;
    logic        rwlen;
    logic        wen;
    logic        pre_n;
    logic        slp;
    logic        len;

    thura_control dut (
        .clk   (clk),
        .rst_n (rst_n),
        .men   (men),
        .we    (we),
        .re    (re),
        .a     (a),
        .d     (d),
        .a_q   (a_q),
        .d_q   (d_q),
        .wlen  (wlen),
        .rwlen (rwlen),
        .wen   (wen),
        .pre_n (pre_n),
        .slp   (slp),
        .len   (len)
    );

    // Count unknown outputs at every sample once reset is asserted
    int samples = 0;
    int unknown_outputs = 0;
    logic sampling = 1'b0;

    task automatic inspect(input string name, input logic [15:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT) begin
                $display("control_reset_tb: UNKNOWN at %0.3f ns: %s = %b", $realtime, name, value);
            end
        end
    endtask

    initial begin
        #(SAMPLE_STEP / 2.0);
        forever begin
            if (sampling) begin
                samples++;
                inspect("a_q", {12'd0, a_q});
                inspect("d_q", d_q);
                inspect("wlen", {15'd0, wlen});
                inspect("rwlen", {15'd0, rwlen});
                inspect("wen", {15'd0, wen});
                inspect("pre_n", {15'd0, pre_n});
                inspect("slp", {15'd0, slp});
                inspect("len", {15'd0, len});
            end
            #(SAMPLE_STEP);
        end
    end

    // One period from its rising edge, with the next request 0.3 ns after the edge
    task automatic cycle(input logic men_next, input logic we_next, input logic re_next,
                         input logic [3:0] a_next, input logic [15:0] d_next);
        clk = 1'b1;
        #(INPUT_DELAY);
        men = men_next;
        we = we_next;
        re = re_next;
        a = a_next;
        d = d_next;
        #(HALF - INPUT_DELAY);
        clk = 1'b0;
        #(HALF);
    endtask

    initial begin
        $display("control_reset_tb: starting");

        // Assert reset with the clock and every input still unknown
        #(1.0);
        rst_n = 1'b0;
        sampling = 1'b1;
        #(4.0);

        // Start the clock, with the inputs unknown for two periods
        clk = 1'b0;
        #(HALF);
        repeat (2) begin
            clk = 1'b1;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end

        // Drive the inputs idle and clock on in reset
        repeat (3) cycle(1'b0, 1'b0, 1'b0, 4'd0, 16'd0);

        // Release reset in the high phase
        fork
            cycle(1'b1, 1'b0, 1'b0, 4'd0, 16'd0);
            begin
                #(1.0);
                rst_n = 1'b1;
            end
        join

        // Wake, write, read and enter standby
        cycle(1'b1, 1'b1, 1'b0, 4'd5, 16'hC3A5);
        cycle(1'b1, 1'b1, 1'b0, 4'd10, 16'h3C5A);
        cycle(1'b1, 1'b0, 1'b1, 4'd5, 16'h0000);
        cycle(1'b1, 1'b0, 1'b1, 4'd10, 16'hFFFF);
        cycle(1'b0, 1'b0, 1'b0, 4'd10, 16'hFFFF);
        repeat (3) cycle(1'b0, 1'b0, 1'b0, 4'd0, 16'd0);

        sampling = 1'b0;
        $display("control_reset_tb: samples = %0d", samples);
        $display("control_reset_tb: unknown_outputs = %0d", unknown_outputs);
        $display("control_reset_tb: finished at %0.1f ns", $realtime);
        $finish;
    end

endmodule
