// ------------------------------------------------------------------------------
// verilog_div2_bench.v
// Reset and toggle sequence for the divider's Verilog model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module verilog_div2_bench;
    reg CLK;
    reg RESET_B;
    wire Q;

    undel__div2_1 dut (.CLK(CLK), .RESET_B(RESET_B), .Q(Q), .VGND(), .VNB(), .VPB(), .VPWR());

    // Every change of a pin, with its time in ps
    always @(CLK or RESET_B or Q)
        $display("EVENT %0t CLK=%b RESET_B=%b Q=%b", $realtime, CLK, RESET_B, Q);

    task check(input [8*40-1:0] label);
        $display("CHECK %0s Q=%b", label, Q);
    endtask

    // Inputs stay unknown for the first nanosecond, and every step then
    // waits 5 ns, far longer than any path delay
    initial begin
        #1 CLK = 0; RESET_B = 0;
        #5 check("reset_clk_low");
        CLK = 1;
        #5 check("reset_clk_rises");
        RESET_B = 1;
        #5 check("release_clk_high");
        CLK = 0;
        #5 CLK = 1;
        #5 check("first_rise");
        CLK = 0;
        #5 check("fall");
        CLK = 1;
        #5 check("second_rise");
        CLK = 0;
        #5 CLK = 1;
        #5 check("third_rise");
        RESET_B = 0;
        #5 check("reset_clk_high");
        CLK = 0;
        #5 RESET_B = 1;
        #5 CLK = 1;
        #5 check("rise_after_release");
        CLK = 0;
        #5 RESET_B = 0;
        #5 check("reset_clk_low_again");
        CLK = 1;
        #5 check("rise_in_reset");
        $finish;
    end
endmodule
