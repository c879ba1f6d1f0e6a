// Access-time bench of the macro model at one supply.
`timescale 1ns / 1ps

module access_tb;
    logic        clk = 1'b0;
    logic        cen = 1'b1;
    logic        wen = 1'b1;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [15:0] q;
    logic [1:0]  trim = 2'b10;
    logic        sleep = 1'b0;
    real         vdd;
    real         edge_ns, change_ns, read1_ns, read0_ns;

    sram16x16 dut (.CLK(clk), .CEN(cen), .WEN(wen), .A(a), .D(d), .Q(q), .TRIM(trim), .SLEEP(sleep),
                   .VDD(vdd));

    always @(q[15]) change_ns = $realtime;

    task automatic access(input logic write, input logic [15:0] data);
        cen = 1'b0;
        wen = !write;
        a = 4'd15;
        d = data;
        #10 clk = 1'b1;
        edge_ns = $realtime;
        #10 clk = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "access_tb: give the supply as +vdd=VOLTS");

        access(1'b1, 16'hffff);
        access(1'b0, 16'h0000);
        #10;
        if (q !== 16'hffff)
            $fatal(1, "access_tb: read %h where ffff was written", q);
        read1_ns = change_ns - edge_ns;

        access(1'b1, 16'h0000);
        access(1'b0, 16'hffff);
        #10;
        if (q !== 16'h0000)
            $fatal(1, "access_tb: read %h where 0000 was written", q);
        read0_ns = change_ns - edge_ns;

        $display("vdd = %.4f", vdd);
        $display("read1_ns = %.4f", read1_ns);
        $display("read0_ns = %.4f", read0_ns);
        $display("access_ns = %.4f", read1_ns > read0_ns ? read1_ns : read0_ns);
        $display("clk_wl_ns = %.4f", dut.clk_wl_ns(vdd));
        $display("wl_sae_ns = %.4f", dut.wl_sae_ns(vdd, trim));
        $display("sae_q_ns = %.4f", dut.sae_q_ns(vdd, 1'b1) > dut.sae_q_ns(vdd, 1'b0)
                                    ? dut.sae_q_ns(vdd, 1'b1) : dut.sae_q_ns(vdd, 1'b0));
        $finish;
    end
endmodule
