`timescale 1ns / 1ps

module reset_tb;

    logic       clk_ctrl = 1'b0;
    logic       rst_n;
    logic       fb_half = 1'b0;
    logic       pd_wide = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       reg_re = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic       force_en, cp_en, bias_en, lock, lock_stable, lol, cal_fail;

    pll_ctrl dut (.*);

    // clk_ctrl at 62.5 MHz; fb_half and pd_wide never move
    always #8 clk_ctrl = !clk_ctrl;

    task automatic show(input string label);
        for (int address = 0; address < 4; address++) begin
            reg_addr = 2'(address);
            #0.1;
            $display("out %s reg_rdata_%0d %b", label, address, reg_rdata);
        end

        // second read of COUNT, then back to its first
        reg_re = 1'b1;
        @(posedge clk_ctrl) #0.1;
        $display("out %s reg_rdata_3_high %b", label, reg_rdata);
        @(posedge clk_ctrl) #0.1;
        reg_re = 1'b0;
        $display("out %s band %b", label, band);
        $display("out %s force_en %b", label, force_en);
        $display("out %s cp_en %b", label, cp_en);
        $display("out %s bias_en %b", label, bias_en);
        $display("out %s lock %b", label, lock);
        $display("out %s lock_stable %b", label, lock_stable);
        $display("out %s lol %b", label, lol);
        $display("out %s cal_fail %b", label, cal_fail);
    endtask

    initial begin
        rst_n = 1'b0;
        #2 show("reset_before_clock");
        #100 show("reset_clocked");
        @(negedge clk_ctrl) rst_n = 1'b1;
        repeat (20) @(negedge clk_ctrl);
        show("released_20");
        repeat (600) @(negedge clk_ctrl);
        show("released_620");
        repeat (3000) @(negedge clk_ctrl);
        show("released_3620");
        $display("done");
        $finish;
    end

endmodule
