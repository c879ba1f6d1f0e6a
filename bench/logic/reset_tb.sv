// Reset test of the BIST collar, with start low after release.
`timescale 1ns / 1ps

module reset_tb;
    localparam int OUTPUT_BITS = 29;  // CEN, WEN, A[3:0], D[15:0], SLEEP, done, fail, fail_addr[3:0]
    localparam int IDLE_CYCLES = 24;  // falling edges after release with start low

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [15:0] q;
    logic        cen, wen, sleep, done, fail;
    logic [3:0]  a, fail_addr;
    logic [15:0] d;

    sram16x16_bist bist (.clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
                         .fail_addr(fail_addr), .CEN(cen), .WEN(wen), .A(a), .D(d), .SLEEP(sleep), .Q(q));

    always #10 clk = !clk;  // rising edges at 10, 30, 50 ns, falling edges at 20, 40, 60 ns

    // CHECKS
    // A bit counts once if it is X or Z at any sample. After release, every sample with CEN low
    // counts as an access and every sample at which done or fail differs from the one before
    // counts as a flag change.
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic [1:0]             flags, last_flags;
    int                     samples = 0;
    int                     accesses = 0;
    int                     flag_changes = 0;
    int                     unknown_bits;

    assign outputs = {cen, wen, a, d, sleep, done, fail, fail_addr};
    assign flags = {done, fail};

    task automatic sample();
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                unknown[b] = 1'b1;
        samples++;
    endtask

    task automatic sample_idle();
        sample();
        if (cen !== 1'b1) begin
            accesses++;
            $display("reset_tb: access at %.1f ns with start low (CEN=%b WEN=%b A=%h)", $realtime, cen, wen, a);
        end
        if (flags !== last_flags) begin
            flag_changes++;
            $display("reset_tb: done, fail went from %b to %b at %.1f ns", last_flags, flags, $realtime);
        end
        last_flags = flags;
    endtask

    // STIMULUS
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
        last_flags = flags;
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            #1 sample_idle();
            @(posedge clk);
            #1 sample_idle();
        end

        unknown_bits = 0;
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (unknown[b])
                unknown_bits++;
        if (unknown_bits != 0)
            $display("reset_tb: unknown output bits %b (CEN, WEN, A, D, SLEEP, done, fail, fail_addr)", unknown);
        $display("verdict: unknown_bits=%0d accesses=%0d flag_changes=%0d samples=%0d",
                 unknown_bits, accesses, flag_changes, samples);
        $finish;
    end
endmodule
