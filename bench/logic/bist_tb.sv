// One self-test of the BIST collar on the macro model, with an optional stuck cell.
`timescale 1ns / 1ps

module bist_tb;
    localparam int CYCLE_LIMIT = 400;  // falling edges after start within which done must rise
    localparam int HOLD_CYCLES = 3;    // done, fail and fail_addr are read this many cycles after done

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        cen, wen, sleep;
    logic [3:0]  a;
    logic [15:0] d, q;
    logic [1:0]  trim = 2'b10;
    real         vdd = 1.4;
    logic        done, fail;
    logic [3:0]  fail_addr;

    sram16x16 dut (.CLK(clk), .CEN(cen), .WEN(wen), .A(a), .D(d), .Q(q), .TRIM(trim), .SLEEP(sleep),
                   .VDD(vdd));

    sram16x16_bist bist (.clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
                         .fail_addr(fail_addr), .CEN(cen), .WEN(wen), .A(a), .D(d), .SLEEP(sleep), .Q(q));

    always #10 clk = !clk;  // rising edges at 10, 30, 50 ns, falling edges at 20, 40, 60 ns

    // STUCK CELL
    // +stuck_word=W +stuck_bit=B +stuck_value=V holds bit B of word W of the model's storage at V.
    // The bit is set again 2 ns after every falling edge, after the model's write at that edge
    // and before the next rising edge, at which a read takes it.
    int          stuck_word, stuck_bit, stuck_value;
    logic        stuck = 1'b0;

    always @(negedge clk)
        if (stuck) begin
            #2;
            dut.words[stuck_word][stuck_bit] = stuck_value[0];
        end

    // TEST
    int   cycles = 0;
    logic done_low = 1'b0;   // done was seen low after start
    logic done_rose = 1'b0;  // and then high

    initial begin
        if ($value$plusargs("stuck_word=%d", stuck_word)) begin
            if (!$value$plusargs("stuck_bit=%d", stuck_bit) || !$value$plusargs("stuck_value=%d", stuck_value))
                $fatal(1, "bist_tb: +stuck_word needs +stuck_bit and +stuck_value");
            if (stuck_word < 0 || stuck_word > 15 || stuck_bit < 0 || stuck_bit > 15
                    || stuck_value < 0 || stuck_value > 1)
                $fatal(1, "bist_tb: stuck cell out of range: word %0d bit %0d value %0d",
                       stuck_word, stuck_bit, stuck_value);
            stuck = 1'b1;
        end

        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #2 start = 1'b1;  // high across one falling edge
        @(posedge clk);
        #2 start = 1'b0;

        // done must be low once the test runs and rise when it ends
        while (done_rose !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            #1;
            cycles++;
            if (done === 1'b0)
                done_low = 1'b1;
            else if (done === 1'b1 && done_low)
                done_rose = 1'b1;
        end
        repeat (HOLD_CYCLES) @(negedge clk);
        #1;
        $display("verdict: done=%b done_rose=%b fail=%b fail_addr=%b cycles=%0d",
                 done, done_rose, fail, fail_addr, cycles);
        $finish;
    end

    // A ceiling in simulated time, far beyond the cycle limit, so that no run goes on unbounded
    initial begin
        #((CYCLE_LIMIT + 100) * 20);
        $fatal(1, "bist_tb: time-out at %.1f ns with no verdict", $realtime);
    end
endmodule
