module pll_ctrl_watchdog #(
    // fb_half rising edges without a move of the clk_ctrl toggle before the reference is taken as stopped:
    // the toggle moves every 4 clk_ctrl cycles, so at most ceil(4 r) + 1 edges pass between moves seen
    // with fb_half at r times clk_ctrl's frequency, and 16 trips only beyond r = 3.75
    parameter int TIMEOUT = 16,
    // moves seen before the flag clears again, so that it falls at least 4 clk_ctrl cycles after the
    // clock returns, when the clk_ctrl domain has already cleared lock and lock_stable and set lol
    parameter int MOVES = 2
) (
    input  logic clk_ctrl,
    input  logic rst_n,
    input  logic fb_half,
    output logic stopped,
    output logic stopped_sync
);

    // clk_ctrl side: clk_ctrl divided by 8; its top bit moves every 4 cycles
    logic [2:0] divider;

    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n)
            divider <= '0;
        else
            divider <= divider + 3'd1;

    pll_ctrl_sync stopped_synchroniser (.clk(clk_ctrl), .rst_n(rst_n), .d(stopped), .q(stopped_sync));

    // fb_half side: reset asserted at once, released on fb_half
    logic fb_rst_n;

    pll_ctrl_sync reset_release (.clk(fb_half), .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

    logic       toggle;
    logic       toggle_last;
    logic [3:0] quiet;
    logic [1:0] moves;

    pll_ctrl_sync toggle_synchroniser (.clk(fb_half), .rst_n(fb_rst_n), .d(divider[2]), .q(toggle));

    // quiet counts fb_half cycles since the toggle last moved; the flag is a flip-flop of its own, so the
    // gates that it drives at the outputs see one clean edge
    always_ff @(posedge fb_half or negedge fb_rst_n)
        if (!fb_rst_n) begin
            toggle_last <= 1'b0;
            quiet <= '0;
            moves <= '0;
            stopped <= 1'b0;
        end else begin
            toggle_last <= toggle;
            if (toggle != toggle_last) begin
                quiet <= '0;
                if (stopped) begin
                    if (moves == 2'(MOVES - 1)) begin
                        stopped <= 1'b0;
                        moves <= '0;
                    end else
                        moves <= moves + 2'd1;
                end
            end else if (quiet == 4'(TIMEOUT - 1)) begin
                // held here while the reference stays away; a move seen in a short return starts over
                stopped <= 1'b1;
                moves <= '0;
            end else
                quiet <= quiet + 4'd1;
        end

endmodule
