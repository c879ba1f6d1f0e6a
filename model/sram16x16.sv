// Real-number model of the sram16x16 macro, timed by the three stages of its read path.
`timescale 1ns / 1ps

module sram16x16 (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic [1:0]  TRIM,
    input  logic        SLEEP,
    input  real         VDD
);

`include "sram16x16_corner.svh"

    localparam real TWAKE_NS = 45.0;  // tWAKE of the datasheet, from SLEEP falling to the first access

    // STAGE EQUATIONS
    // Each stage goes as 1 / (V - Vknee), fitted through the two block runs of its corner.
    // The droop at every code scales with the supply as the chosen code's does between the runs
    function automatic real droop_v(input real vdd, input logic [1:0] code);
        real scale;
        scale = 1.0 + DROOP_SCALE_PER_V * (vdd - RUN_VDD);
        case (code)
            2'b00:   return scale * DROOP_00_MV / 1000.0;
            2'b01:   return scale * DROOP_01_MV / 1000.0;
            2'b10:   return scale * DROOP_10_MV / 1000.0;
            2'b11:   return scale * DROOP_11_MV / 1000.0;
            default: return 0.0;
        endcase
    endfunction

    function automatic real clk_wl_ns(input real vdd);
        return CLK_WL_NS * (RUN_VDD - CLK_WL_KNEE) / (vdd - CLK_WL_KNEE);
    endfunction

    function automatic real wl_sae_ns(input real vdd, input logic [1:0] code);
        return WL_SAE_NS * (RUN_VWL - WL_SAE_KNEE) / (vdd - droop_v(vdd, code) - WL_SAE_KNEE);
    endfunction

    function automatic real sae_q_ns(input real vdd, input logic value);
        if (value)
            return SAE_Q_RISE_NS * (RUN_VDD - SAE_Q_RISE_KNEE) / (vdd - SAE_Q_RISE_KNEE);
        return SAE_Q_FALL_NS * (RUN_VDD - SAE_Q_FALL_KNEE) / (vdd - SAE_Q_FALL_KNEE);
    endfunction

    function automatic real access_ns(input real vdd, input logic [1:0] code, input logic value);
        return clk_wl_ns(vdd) + wl_sae_ns(vdd, code) + sae_q_ns(vdd, value);
    endfunction

    // STORAGE
    logic [15:0] words [0:15];  // unwritten words read as X

    // INPUT LATCHES
    // They close on the rising edge and stay closed until the word line and the write drivers
    // are off after the falling edge, so a write takes the word and address latched here.
    logic        cen_l, wen_l;
    logic [3:0]  a_l;
    logic [15:0] d_l;
    logic        supply_ok;

    // SLEEP STATE
    logic        asleep;                  // SLEEP high at the edge: no access, Q holds
    logic        awake;                   // SLEEP low for TWAKE_NS and steady through the cycle
    logic        sleep_moved = 1'b0;      // SLEEP changed with CLK high or CEN low since the last fall of CLK
    real         sleep_fall_ns = -1.0e9;  // no fall seen yet
    real         read_zero_ns = 0.0;      // the 0 bits of the latest read reach Q
    real         read_one_ns = 0.0;       // and its 1 bits

    always @(posedge CLK) begin
        cen_l = CEN;
        wen_l = WEN;
        a_l = A;
        d_l = D;
        supply_ok = VDD >= FIT_VDD_MIN && VDD <= FIT_VDD_MAX && ^TRIM !== 1'bx;  // the supplies of the block runs
        asleep = SLEEP === 1'b1 && !sleep_moved;
        awake = SLEEP === 1'b0 && !sleep_moved && $realtime - sleep_fall_ns >= TWAKE_NS;

        if (cen_l === 1'b0 && wen_l === 1'b1 && !asleep) begin
            if ($isunknown(a_l) || !supply_ok || !awake)
                Q <= 'x;
            else begin
                for (int b = 0; b < 16; b++)
                    Q[b] <= #(access_ns(VDD, TRIM, words[a_l][b] === 1'b1)) words[a_l][b];
                read_zero_ns = $realtime + access_ns(VDD, TRIM, 1'b0);
                read_one_ns = $realtime + access_ns(VDD, TRIM, 1'b1);
            end
        end else if (cen_l !== 1'b1 && wen_l !== 1'b0 && !asleep) begin
            Q <= 'x;  // an unknown enable may have been a read
        end
    end

    // WRITE
    // The word line stays on for the whole high phase, so the word is in the cells at the fall.
    always @(negedge CLK) begin
        sleep_moved = 1'b0;
        if (cen_l === 1'b0 && wen_l === 1'b0 && supply_ok && awake && !$isunknown(a_l))
            words[a_l] = d_l;
        else if (cen_l !== 1'b1 && wen_l !== 1'b1 && !asleep) begin  // a write may have taken place
            if ($isunknown(a_l) || !supply_ok)
                for (int w = 0; w < 16; w++)
                    words[w] = 'x;
            else
                words[a_l] = 'x;
        end
    end

    // SLEEP
    // A change with CLK high spoils the access under way, and one with CLK low and CEN low spoils
    // the access of the next rising edge. Q goes X at once and again as each bit of a read still on
    // its way arrives, because that bit would otherwise overwrite the X. Changes at time zero are
    // the bench's initial values settling, and count neither as a fall nor as a violation.
    always @(SLEEP) begin
        if ($realtime > 0.0) begin
            if (SLEEP !== 1'b1)
                sleep_fall_ns = $realtime;
            if (CLK !== 1'b0 || CEN !== 1'b1) begin
                asleep = 1'b0;
                awake = 1'b0;
                sleep_moved = 1'b1;
                Q <= 'x;
                if (read_zero_ns > $realtime)
                    Q <= #(read_zero_ns - $realtime) 'x;
                if (read_one_ns > $realtime)
                    Q <= #(read_one_ns - $realtime) 'x;
            end
        end
    end

endmodule
