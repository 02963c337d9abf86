// THURA control testbench

`timescale 1ns/1ps

module control_tb;

    localparam real PERIOD = 5.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real INPUT_DELAY = 0.3;
    localparam real SAMPLE_STEP = 0.25;
    localparam int RANDOM_CYCLES = 4000;
    localparam int REPORT_LIMIT = 20;

    integer seed = 4099;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        men = 1'b0;
    logic        we = 1'b0;
    logic        re = 1'b0;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'd0;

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

    // Reference model
    // The access of a high phase is decided at its rising edge from the request
    // that the inputs held through the low phase before it. The address follows
    // the input pins through every low phase and holds through every high phase.
    typedef enum logic [1:0] {IDLE, WRITE, READ} access_t;

    access_t     access;
    logic        asleep;
    logic [3:0]  held_address;
    logic [15:0] written;

    task automatic model_reset();
        access = IDLE;
        asleep = 1'b1;
        held_address = 4'd0;
        written = 16'd0;
    endtask

    task automatic model_rise();
        if (!men || asleep) begin
            access = IDLE;
        end else if (we) begin
            access = WRITE;
        end else if (re) begin
            access = READ;
        end else begin
            access = IDLE;
        end
        if (access == WRITE) begin
            written = d;
        end
        held_address = a;
        asleep = !men;
    endtask

    // Expected outputs
    function automatic logic [3:0] expected_a_q();
        if (!rst_n) begin
            return 4'd0;
        end
        return clk ? held_address : a;
    endfunction

    function automatic logic expected_write();
        return clk && access == WRITE;
    endfunction

    function automatic logic expected_read();
        return clk && access == READ;
    endfunction

    // Compare every output with the model
    int checks = 0;
    int failures = 0;
    string phase = "reset";

    task automatic compare(input string name, input logic [15:0] got, input logic [15:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= REPORT_LIMIT) begin
                $display("control_tb: MISMATCH at %0.3f ns in %s: %s = %h, expected %h",
                         $realtime, phase, name, got, want);
            end
        end
    endtask

    task automatic check_outputs();
        compare("a_q", {12'd0, a_q}, {12'd0, expected_a_q()});
        compare("d_q", d_q, written);
        compare("wlen", {15'd0, wlen}, {15'd0, expected_write()});
        compare("wen", {15'd0, wen}, {15'd0, expected_write()});
        compare("rwlen", {15'd0, rwlen}, {15'd0, expected_read()});
        compare("len", {15'd0, len}, {15'd0, expected_read()});
        compare("pre_n", {15'd0, pre_n}, {15'd0, asleep || expected_read()});
        compare("slp", {15'd0, slp}, {15'd0, asleep});
    endtask

    // Sample between events, 0.125 ns before each clock edge and every 0.25 ns
    // Every event of the bench falls on a multiple of 0.05 ns that is not an odd
    // multiple of 0.125 ns, so no sample races an edge.
    logic sampling = 1'b0;

    initial begin
        #(SAMPLE_STEP / 2.0);
        forever begin
            if (sampling) begin
                check_outputs();
            end
            #(SAMPLE_STEP);
        end
    end

    // Spot checks of the model itself, made at one point in time
    task automatic expect_now(input string name, input logic got, input logic want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= REPORT_LIMIT) begin
                $display("control_tb: MISMATCH at %0.3f ns in %s: %s = %b, directed check expects %b",
                         $realtime, phase, name, got, want);
            end
        end
    endtask

    // Clock and input drivers
    task automatic rise();
        clk = 1'b1;
        if (rst_n) begin
            model_rise();
        end
    endtask

    task automatic fall();
        clk = 1'b0;
    endtask

    task automatic apply(input logic men_next, input logic we_next, input logic re_next,
                         input logic [3:0] a_next, input logic [15:0] d_next);
        men = men_next;
        we = we_next;
        re = re_next;
        a = a_next;
        d = d_next;
    endtask

    // One period from its rising edge, with the next request 0.3 ns after the edge
    task automatic cycle(input logic men_next, input logic we_next, input logic re_next,
                         input logic [3:0] a_next, input logic [15:0] d_next);
        rise();
        #(INPUT_DELAY);
        apply(men_next, we_next, re_next, a_next, d_next);
        #(HALF - INPUT_DELAY);
        fall();
        #(HALF);
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b1, 1'b1, 1'b0, address, data);
    endtask

    task automatic read(input logic [3:0] address);
        cycle(1'b1, 1'b0, 1'b1, address, $random(seed));
    endtask

    task automatic idle();
        cycle(1'b1, 1'b0, 1'b0, a, d);
    endtask

    task automatic standby();
        cycle(1'b0, 1'b0, 1'b0, a, d);
    endtask

    // Hold the clock high for some periods after its rising edge
    task automatic stop_high(input int periods, input logic men_next, input logic we_next,
                             input logic re_next, input logic [3:0] a_next, input logic [15:0] d_next);
        rise();
        #(INPUT_DELAY);
        apply(men_next, we_next, re_next, a_next, d_next);
        #(periods * PERIOD + HALF - INPUT_DELAY);
        fall();
        #(HALF);
    endtask

    // Hold the clock low for some periods after its falling edge
    task automatic stop_low(input int periods, input logic men_next, input logic we_next,
                            input logic re_next, input logic [3:0] a_next, input logic [15:0] d_next);
        rise();
        #(INPUT_DELAY);
        apply(men_next, we_next, re_next, a_next, d_next);
        #(HALF - INPUT_DELAY);
        fall();
        #(periods * PERIOD + HALF);
    endtask

    // Pulse reset at a point of the coming period, alongside the drivers
    task automatic reset_pulse(input real start, input real width);
        #(start);
        rst_n = 1'b0;
        model_reset();
        #(width);
        rst_n = 1'b1;
    endtask

    initial begin
        logic [3:0] address;
        logic [15:0] data;
        logic [1:0] kind;

        model_reset();
        $display("control_tb: starting, %0d random cycles from seed %0d", RANDOM_CYCLES, seed);

        // Reset, released in the low phase
        // rst_n starts unknown so that its assertion is an edge, which the
        // flops' asynchronous reset needs in simulation.
        #(0.5);
        rst_n = 1'b0;
        sampling = 1'b1;
        #(0.5);
        repeat (3) cycle(1'b0, 1'b0, 1'b0, 4'd0, 16'd0);
        #(1.0);
        rst_n = 1'b1;
        #(HALF - 1.0);

        // Wake, then write and read
        phase = "wake";
        cycle(1'b1, 1'b1, 1'b0, 4'd9, 16'hA5C3);
        rise();
        #(1.0);
        expect_now("slp after the wake edge", slp, 1'b0);
        expect_now("wlen in the wake cycle", wlen, 1'b0);
        expect_now("pre_n in the wake cycle", pre_n, 1'b0);
        #(HALF - 1.0);
        fall();
        #(HALF);
        phase = "write";
        write(4'd5, 16'h1234);
        rise();
        #(1.0);
        expect_now("wlen in the write", wlen, 1'b1);
        expect_now("d_q in the write", d_q === 16'h1234, 1'b1);
        #(HALF - 1.0);
        fall();
        #(HALF);

        phase = "read after write";
        write(4'd5, 16'hBEEF);
        read(4'd5);
        rise();
        #(1.0);
        expect_now("rwlen in the read", rwlen, 1'b1);
        expect_now("pre_n in the read", pre_n, 1'b1);
        expect_now("a_q in the read", a_q === 4'd5, 1'b1);
        #(HALF - 1.0);
        fall();
        #(HALF);
        write(4'd6, 16'h0F0F);
        read(4'd6);
        read(4'd5);
        idle();

        // Write wins when both requests are high
        phase = "write with read";
        cycle(1'b1, 1'b1, 1'b1, 4'd3, 16'h5A5A);
        rise();
        #(1.0);
        expect_now("wlen with both requests", wlen, 1'b1);
        expect_now("rwlen with both requests", rwlen, 1'b0);
        #(HALF - 1.0);
        fall();
        #(HALF);
        cycle(1'b1, 1'b1, 1'b1, 4'd12, 16'hC0DE);
        idle();

        // Standby at the next edge, then the wake cycle's request ignored
        phase = "standby";
        write(4'd1, 16'h7777);
        cycle(1'b0, 1'b1, 1'b0, 4'd2, 16'h8888);
        rise();
        #(1.0);
        expect_now("slp one edge after men falls", slp, 1'b1);
        #(HALF - 1.0);
        fall();
        #(HALF);
        repeat (3) cycle(1'b0, 1'b1, 1'b1, 4'd4, 16'h9999);
        phase = "wake with a write";
        cycle(1'b1, 1'b1, 1'b0, 4'd10, 16'hAAAA);
        write(4'd11, 16'hBBBB);
        read(4'd11);
        idle();
        phase = "wake with a read";
        standby();
        cycle(1'b0, 1'b0, 1'b1, 4'd7, 16'h0);
        cycle(1'b1, 1'b0, 1'b1, 4'd7, 16'h0);
        read(4'd8);
        idle();

        // Reset in the high phase of a write, released in the low phase
        phase = "reset in a write";
        write(4'd13, 16'hDDDD);
        fork
            cycle(1'b1, 1'b1, 1'b0, 4'd14, 16'hEEEE);
            reset_pulse(1.0, 2.0);
        join
        write(4'd14, 16'hEEEE);
        write(4'd15, 16'hFFFF);

        // Reset in the low phase, released in the high phase of a read
        phase = "reset in a read";
        read(4'd15);
        fork
            begin
                cycle(1'b1, 1'b0, 1'b1, 4'd2, 16'h0);
                read(4'd2);
            end
            reset_pulse(3.0, 3.2);
        join
        read(4'd3);
        idle();

        // Stopped clock, high through a write and a read, low in between
        phase = "clock stopped high";
        write(4'd6, 16'h6666);
        stop_high(4, 1'b1, 1'b0, 1'b1, 4'd6, 16'h0);
        stop_high(3, 1'b1, 1'b1, 1'b0, 4'd9, 16'h9999);
        phase = "clock stopped low";
        stop_low(4, 1'b1, 1'b0, 1'b1, 4'd9, 16'h0);
        stop_low(3, 1'b0, 1'b0, 1'b0, 4'd1, 16'h1111);
        stop_low(4, 1'b0, 1'b0, 1'b0, 4'd2, 16'h2222);
        stop_high(3, 1'b1, 1'b1, 1'b0, 4'd3, 16'h3333);
        write(4'd4, 16'h4444);
        idle();

        // Seeded random traffic with standby, stops and resets
        phase = "random";
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            address = $random(seed);
            data = $random(seed);
            kind = $random(seed);
            case ($unsigned($random(seed)) % 64)
                0: stop_high(1 + $unsigned($random(seed)) % 3, 1'b1, kind[1], kind[0], address, data);
                1: stop_low(1 + $unsigned($random(seed)) % 3, 1'b1, kind[1], kind[0], address, data);
                2: fork
                       cycle(1'b1, kind[1], kind[0], address, data);
                       reset_pulse(0.5 + 0.1 * ($unsigned($random(seed)) % 40), 0.5);
                   join
                3, 4, 5: cycle(1'b0, kind[1], kind[0], address, data);
                default: cycle(1'b1, kind[1], kind[0], address, data);
            endcase
        end
        idle();
        idle();

        sampling = 1'b0;
        $display("control_tb: checks = %0d", checks);
        $display("control_tb: failures = %0d", failures);
        $display("control_tb: finished at %0.1f ns", $realtime);
        $finish;
    end

endmodule
