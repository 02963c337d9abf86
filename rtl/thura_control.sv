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

    logic men_q;
    logic write_go;
    logic read_go;
    logic read_off;

    // Hold address and decoded requests while the clock is high
    // The access is decoded ahead of the latch, so that each clock gate below
    // takes clk and one latched bit. slp is read while it is steady in the low
    // half, so the access requested in the wake cycle stays off after slp falls.
    // read_off is the inverse of read_go in a latch of its own. Synthesis can't
    // merge the two, so pre_n gets its own gate from clk instead of following len.
    // The latch keeps nonblocking assignments, which the Verilator build runs
    // as blocking ones. Both give the same result because no latch output is
    // read inside this block.
    /* verilator lint_off COMBDLY */
    always_latch begin
        if (!rst_n) begin
            a_q      <= 4'd0;
            men_q    <= 1'b0;
            write_go <= 1'b0;
            read_go  <= 1'b0;
            read_off <= 1'b1;
        end else if (!clk) begin
            a_q      <= a;
            men_q    <= men;
            write_go <= men && !slp && we;
            read_go  <= men && !slp && re && !we;
            read_off <= !(men && !slp && re && !we);
        end
    end
    /* verilator lint_on COMBDLY */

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
    assign pre_n = slp || (clk && !read_off);

endmodule
