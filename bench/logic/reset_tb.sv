// The BIST collar's outputs while reset is held with its inputs unknown, and just after release.
`timescale 1ns / 1ps

module reset_tb;
    localparam int OUTPUT_BITS = 28;  // CEN, WEN, A[3:0], D[15:0], done, fail, fail_addr[3:0]

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [15:0] q;
    logic        cen, wen, done, fail;
    logic [3:0]  a, fail_addr;
    logic [15:0] d;

    sram16x16_bist bist (.clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
                         .fail_addr(fail_addr), .CEN(cen), .WEN(wen), .A(a), .D(d), .Q(q));

    always #10 clk = !clk;  // rising edges at 10, 30, 50 ns, falling edges at 20, 40, 60 ns

    // A bit counts once if it is X or Z at any sample
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     samples = 0;
    int                     unknown_bits;

    assign outputs = {cen, wen, a, d, done, fail, fail_addr};

    task automatic sample();
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                unknown[b] = 1'b1;
        samples++;
    endtask

    initial begin
        start = 1'bx;
        q = 'x;
        #1 rst_n = 1'b0;
        #1 sample();  // before any clock edge
        repeat (4) begin  // reset held over four falling edges
            @(posedge clk);
            #1 sample();
            @(negedge clk);
            #1 sample();
        end
        @(posedge clk);
        #5;
        rst_n = 1'b1;  // released mid-way through the high phase; start falls to 0, Q stays X
        start = 1'b0;
        #1 sample();
        repeat (3) begin  // the first three falling edges after release
            @(negedge clk);
            #1 sample();
        end

        unknown_bits = 0;
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (unknown[b])
                unknown_bits++;
        if (unknown_bits != 0)
            $display("reset_tb: unknown output bits %b (CEN, WEN, A, D, done, fail, fail_addr)", unknown);
        $display("verdict: unknown_bits=%0d samples=%0d", unknown_bits, samples);
        $finish;
    end
endmodule
