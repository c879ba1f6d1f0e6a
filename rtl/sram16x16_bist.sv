// March C- and checkerboard self-test of the sram16x16 macro from falling-edge registers.
module sram16x16_bist (
    input  logic        clk,
    input  logic        rst_n,      // asynchronous, active low
    input  logic        start,      // a rise seen at a falling edge starts a test when none runs
    output logic        done,       // high from the end of a test until the next start
    output logic        fail,       // sticky: some read of the test differed from its data
    output logic [3:0]  fail_addr,  // address of the first read that differed
    output logic        CEN,        // macro pins, all from falling-edge registers
    output logic        WEN,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        SLEEP,      // tied low, a test runs on the awake macro
    input  logic [15:0] Q
);

    assign SLEEP = 1'b0;

    // ELEMENTS
    // Each element runs once over the 16 words. March C- is M0 to M5, the checkerboard pair
    // follows. M3 and M4 run downward, every other element upward.
    localparam logic [3:0] M0_W0    = 4'd0;  // up (w0)
    localparam logic [3:0] M1_R0W1  = 4'd1;  // up (r0, w1)
    localparam logic [3:0] M2_R1W0  = 4'd2;  // up (r1, w0)
    localparam logic [3:0] M3_R0W1  = 4'd3;  // down (r0, w1)
    localparam logic [3:0] M4_R1W0  = 4'd4;  // down (r1, w0)
    localparam logic [3:0] M5_R0    = 4'd5;  // up (r0)
    localparam logic [3:0] CB_W     = 4'd6;  // write the checkerboard
    localparam logic [3:0] CB_R     = 4'd7;  // read it back
    localparam logic [3:0] CBI_W    = 4'd8;  // write the inverse checkerboard
    localparam logic [3:0] CBI_R    = 4'd9;  // read it back
    localparam logic [3:0] FLUSH    = 4'd10; // no access while the last read is compared
    localparam logic [3:0] FINISH   = 4'd11; // take the last compare into fail, raise done

    localparam logic [3:0] LAST_WORD = 4'd15;

    logic        running;   // a test is under way
    logic        start_q;   // start at the previous falling edge
    logic [3:0]  element;
    logic [3:0]  count;     // word counter, 0 to LAST_WORD in every element
    logic        second;    // the write of a (read, write) element is next
    logic        check_read;   // the macro's last access was a read
    logic [3:0]  check_addr;   // its word
    logic [15:0] check_data;   // the data it must return

    // NEXT ACCESS
    logic        down, pair, is_read, last_of_word, last_word;
    logic [3:0]  address;
    logic [15:0] board, value;

    assign down = element == M3_R0W1 || element == M4_R1W0;
    assign address = down ? ~count : count;
    assign board = address[0] ? 16'h5555 : 16'hAAAA;  // even words 1010..., odd words 0101...

    always_comb begin
        pair = 1'b0;
        is_read = 1'b0;
        value = 16'h0000;
        case (element)
            M0_W0: value = 16'h0000;
            M1_R0W1, M3_R0W1: begin
                pair = 1'b1;
                is_read = !second;
                value = second ? 16'hFFFF : 16'h0000;
            end
            M2_R1W0, M4_R1W0: begin
                pair = 1'b1;
                is_read = !second;
                value = second ? 16'h0000 : 16'hFFFF;
            end
            M5_R0: is_read = 1'b1;
            CB_W: value = board;
            CB_R: begin
                is_read = 1'b1;
                value = board;
            end
            CBI_W: value = ~board;
            CBI_R: begin
                is_read = 1'b1;
                value = ~board;
            end
            default: ;
        endcase

        last_of_word = !pair || second;
        last_word = count == LAST_WORD;
    end

    // COMPARE
    // A read is checked a whole period after the macro took it, so that the macro's full access
    // time fits. The falling edge after the access copies it into the check registers (D holds
    // the expected word during a read), and the next rising edge compares Q with it. The macro
    // takes the following access at that same edge, so Q stays put for at least the macro's
    // shortest access time after it. The compare is written as data flow so that an unknown Q
    // makes fail unknown in simulation rather than passing.
    logic mismatch;  // Q differed from check_data at the last rising edge

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            mismatch <= 1'b0;
        else
            mismatch <= check_read && (Q != check_data);

    // SEQUENCE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            CEN <= 1'b1;
            WEN <= 1'b1;
            A <= 4'd0;
            D <= 16'h0000;
            done <= 1'b0;
            fail <= 1'b0;
            fail_addr <= 4'd0;
            running <= 1'b0;
            start_q <= 1'b0;
            element <= M0_W0;
            count <= 4'd0;
            second <= 1'b0;
            check_read <= 1'b0;
            check_addr <= 4'd0;
            check_data <= 16'h0000;
        end else begin
            start_q <= start;
            check_read <= !CEN && WEN;
            check_addr <= A;
            check_data <= D;
            fail <= fail | mismatch;
            fail_addr <= mismatch && !fail ? check_addr : fail_addr;

            if (!running) begin
                CEN <= 1'b1;
                WEN <= 1'b1;
                if (start && !start_q) begin
                    running <= 1'b1;
                    element <= M0_W0;
                    count <= 4'd0;
                    second <= 1'b0;
                    done <= 1'b0;
                    fail <= 1'b0;
                    fail_addr <= 4'd0;
                end
            end else if (element >= FLUSH) begin
                CEN <= 1'b1;
                WEN <= 1'b1;
                if (element == FLUSH) begin
                    element <= FINISH;
                end else begin
                    running <= 1'b0;
                    done <= 1'b1;
                end
            end else begin
                CEN <= 1'b0;
                WEN <= is_read;  // low for a write
                A <= address;
                D <= value;
                if (last_of_word) begin
                    second <= 1'b0;
                    count <= last_word ? 4'd0 : count + 4'd1;
                    if (last_word)
                        element <= element + 4'd1;
                end else begin
                    second <= 1'b1;
                end
            end
        end
    end

endmodule
