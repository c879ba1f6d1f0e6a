// Sleep and wake-up test of the macro model at one supply of the tt corner.
`timescale 1ns / 1ps

module model_sleep_tb;
    localparam logic [15:0] UNKNOWN = 16'hxxxx;

    logic        clk = 1'b0;
    logic        cen = 1'b1;
    logic        wen = 1'b1;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [15:0] q;
    logic [1:0]  trim = 2'b10;
    logic        sleep = 1'b0;
    real         vdd = 1.8;

    sram16x16 dut (.CLK(clk), .CEN(cen), .WEN(wen), .A(a), .D(d), .Q(q), .TRIM(trim), .SLEEP(sleep),
                   .VDD(vdd));

    // CHECKS
    int   checks = 0;
    int   errors = 0;
    int   q_changes = 0;
    logic watch_q = 1'b0;  // count every change of Q while set
    real  edge_ns;         // the latest rising edge of CLK
    real  fall_ns;         // the latest fall of SLEEP

    always @(q)
        if (watch_q)
            q_changes++;

    task automatic check(input logic pass, input string what);
        checks++;
        if (!pass) begin
            errors++;
            $display("model_sleep_tb: %s at %.1f ns", what, $realtime);
        end
    endtask

    task automatic expect_q(input logic [15:0] value, input string what);
        check(q === value, $sformatf("%s: Q = %h, %h expected", what, q, value));
    endtask

    task automatic expect_early(input string what);
        if (edge_ns - fall_ns >= dut.TWAKE_NS)
            $fatal(1, "model_sleep_tb: %s comes %.1f ns after SLEEP fell, not within TWAKE_NS (%.1f ns)",
                   what, edge_ns - fall_ns, dut.TWAKE_NS);
    endtask

    // CYCLES
    // A cycle starts with CLK low, rises 5 ns later and falls at 15 ns. CEN is high again from
    // 17 ns, so that SLEEP may change when the cycle has ended. A spoiled cycle raises SLEEP 1 ns
    // after its rising edge.
    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data, input logic spoil = 1'b0);
        cen = !enable;
        wen = !write;
        a = address;
        d = data;
        #5 clk = 1'b1;
        edge_ns = $realtime;
        if (spoil)
            #1 sleep = 1'b1;
        #(edge_ns + 10 - $realtime) clk = 1'b0;
        #2 cen = 1'b1;
        wen = 1'b1;
        #3;
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        cycle(1'b1, 1'b1, address, data);
    endtask

    task automatic read_word(input logic [3:0] address, input logic [15:0] value, input string what);
        cycle(1'b1, 1'b0, address, 16'h0000);
        expect_q(value, what);
    endtask

    task automatic idle(input int cycles);
        repeat (cycles)
            cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    endtask

    task automatic wait_wake();
        if (fall_ns + dut.TWAKE_NS > $realtime)
            #(fall_ns + dut.TWAKE_NS - $realtime);
    endtask

    task automatic wake();
        sleep = 1'b0;
        fall_ns = $realtime;
        wait_wake();
    endtask

    // TEST
    initial begin
        idle(2);
        write_word(4'd3, 16'h1234);
        write_word(4'd7, 16'hBEEF);
        write_word(4'd12, 16'h0F0F);
        write_word(4'd0, 16'hA5A5);
        read_word(4'd7, 16'hBEEF, "read before sleep");

        // IN SLEEP
        sleep = 1'b1;
        watch_q = 1'b1;
        idle(1);
        write_word(4'd3, 16'hFFFF);
        read_word(4'd12, 16'hBEEF, "read in sleep");
        idle(1);
        watch_q = 1'b0;
        check(q_changes == 0, $sformatf("Q changed %0d times in sleep", q_changes));

        // BEFORE TWAKE_NS
        sleep = 1'b0;
        fall_ns = $realtime;
        read_word(4'd7, UNKNOWN, "read 5 ns after SLEEP fell");
        expect_early("the first read");
        write_word(4'd0, 16'h5A5A);
        expect_early("the first write");
        wait_wake();

        // AFTER TWAKE_NS
        read_word(4'd3, 16'h1234, "word 3 after sleep");
        read_word(4'd12, 16'h0F0F, "word 12 after sleep");
        read_word(4'd7, 16'hBEEF, "word 7 after sleep");
        read_word(4'd0, UNKNOWN, "word 0 after a write before TWAKE_NS");
        write_word(4'd9, 16'hC3C3);
        read_word(4'd9, 16'hC3C3, "word 9 written after sleep");
        write_word(4'd0, 16'h7E7E);
        read_word(4'd0, 16'h7E7E, "word 0 written again");

        // SLEEP UNKNOWN OR MOVING
        sleep = 1'bx;
        read_word(4'd3, UNKNOWN, "read with SLEEP unknown");
        wake();
        cycle(1'b1, 1'b0, 4'd3, 16'h0000, 1'b1);
        expect_q(UNKNOWN, "read with SLEEP rising in its high phase");
        wake();
        read_word(4'd3, 16'h1234, "word 3 after the spoiled read");
        cycle(1'b1, 1'b1, 4'd9, 16'h0000, 1'b1);
        expect_q(UNKNOWN, "Q after a write with SLEEP rising in its high phase");
        wake();
        read_word(4'd9, UNKNOWN, "word 9 after the spoiled write");
        read_word(4'd0, 16'h7E7E, "word 0 after the spoiled write");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

    // TIME-OUT
    initial begin
        #10000;
        $fatal(1, "model_sleep_tb: time-out at %.1f ns", $realtime);
    end
endmodule
