// THURA access control

module thura_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        men,
    input  logic        we,
    input  logic        re,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        wlen,
    output logic        rwlen,
    output logic        wen,
    output logic        pre_n,
    output logic        slp,
    output logic        len
);

    logic we_q;
    logic re_q;
    logic men_q;
    logic awake_q;
    logic write_go;
    logic read_go;

    // Hold address and requests while the clock is high
    // awake_q freezes the standby state of the low half, so that the access
    // requested in the wake cycle stays off after slp falls at its rising edge.
    // The latch keeps nonblocking assignments, which the Verilator build runs
    // as blocking ones. Both give the same result because no latch output is
    // read inside this block.
    /* verilator lint_off COMBDLY */
    always_latch begin
        if (!rst_n) begin
            a_q     <= 4'd0;
            we_q    <= 1'b0;
            re_q    <= 1'b0;
            men_q   <= 1'b0;
            awake_q <= 1'b0;
        end else if (!clk) begin
            a_q     <= a;
            we_q    <= we;
            re_q    <= re;
            men_q   <= men;
            awake_q <= !slp;
        end
    end
    /* verilator lint_on COMBDLY */

    // Decode the access, write first
    assign write_go = men_q && awake_q && we_q;
    assign read_go  = men_q && awake_q && re_q && !we_q;

    // Capture write data at the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d_q <= 16'd0;
        end else if (write_go) begin
            d_q <= d;
        end
    end

    // Enter or leave standby at the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slp <= 1'b1;
        end else begin
            slp <= !men_q;
        end
    end

    // Gate the clock into the phase enables
    // pre_n is active low, so precharge runs in the low half and through writes.
    assign wlen  = clk && write_go;
    assign wen   = clk && write_go;
    assign rwlen = clk && read_go;
    assign len   = clk && read_go;
    assign pre_n = slp || (clk && read_go);

endmodule
