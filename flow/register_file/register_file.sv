// Standard-cell register file of 16 words by 16 bits, for area comparison

module register_file (
    input  logic        clk,
    input  logic        we,
    input  logic        re,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q
);

    logic [3:0]  a_q;
    logic        write_q;
    logic        read_q;
    logic [15:0] d_q;
    logic [15:0] word_gate;
    logic [15:0] memory [16];
    logic [15:0] read_word;

    // Hold address and requests while the clock is high
    always_latch begin
        if (!clk) begin
            a_q     = a;
            write_q = we;
            read_q  = re && !we;
        end
    end

    // Capture write data at the rising edge
    always_ff @(posedge clk) begin
        if (we) begin
            d_q <= d;
        end
    end

    // Open one word's latches for the high half of a write
    always_comb begin
        for (int word = 0; word < 16; word++) begin
            word_gate[word] = clk && write_q && (a_q == word);
        end
    end

    // Store each word in latches behind its own gate
    for (genvar word = 0; word < 16; word++) begin : words
        always_latch begin
            if (word_gate[word]) begin
                memory[word] = d_q;
            end
        end
    end

    // Select the addressed word and hold it in the output latch
    assign read_word = memory[a_q];
    always_latch begin
        if (clk && read_q) begin
            q = read_word;
        end
    end

endmodule
