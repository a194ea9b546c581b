module pll_ctrl_counter #(
    parameter int WINDOW = 256,
    parameter int TIMEOUT = 32,
    // clk_ctrl cycles from an abort's end to the next window: the fb_half side leaves its clear on the second
    // or third fb_half rising edge, which 8 cycles cover down to fb_half at 0.4 of clk_ctrl's frequency
    parameter int CLEAR_CYCLES = 8
) (
    input  logic       clk_ctrl,
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       start,
    input  logic       abort,
    output logic       busy,
    output logic       done,
    output logic [9:0] count
);

    // clk_ctrl side: window and handshake
    logic       run;
    logic       waiting;
    logic       clearing;
    logic       clear_n;
    logic [8:0] cycles;
    logic       toggle_seen;
    logic       toggle_sync;
    logic       fb_toggle;
    logic [8:0] rise_count;
    logic [8:0] fall_count;

    assign busy = run || waiting || clearing;

    pll_ctrl_sync toggle_synchroniser (.clk(clk_ctrl), .rst_n(rst_n), .d(fb_toggle), .q(toggle_sync));

    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n) begin
            run <= 1'b0;
            waiting <= 1'b0;
            clearing <= 1'b0;
            clear_n <= 1'b0;
            cycles <= '0;
            toggle_seen <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            clear_n <= !abort;
            // followed outside a window's wait, since the clear can flip fb_toggle and an aborted window's
            // toggle can still be crossing
            if (!waiting)
                toggle_seen <= toggle_sync;

            if (abort) begin
                run <= 1'b0;
                waiting <= 1'b0;
                clearing <= 1'b1;
                cycles <= '0;
            end else if (clearing) begin
                if (cycles == 9'(CLEAR_CYCLES - 1)) begin
                    clearing <= 1'b0;
                    cycles <= '0;
                end else
                    cycles <= cycles + 9'd1;
            end else if (start && !run && !waiting) begin
                run <= 1'b1;
                cycles <= '0;
            end else if (run) begin
                if (cycles == 9'(WINDOW - 1)) begin
                    run <= 1'b0;
                    waiting <= 1'b1;
                    cycles <= '0;
                end else
                    cycles <= cycles + 9'd1;
            end else if (waiting) begin
                // the fb_half counters are still once their toggle has crossed
                if (toggle_sync != toggle_seen) begin
                    waiting <= 1'b0;
                    done <= 1'b1;
                    count <= {1'b0, rise_count} + {1'b0, fall_count};
                end else if (cycles == 9'(TIMEOUT - 1)) begin
                    // no fb_half: the oscillator is dead, so it reads as slow as it can
                    waiting <= 1'b0;
                    done <= 1'b1;
                    count <= '0;
                end else
                    cycles <= cycles + 9'd1;
            end
        end

    // fb_half side: cleared at once by reset or an abort, released on fb_half. fb_half stops with bias_en, so
    // without the clear a stopped window would keep its enable and partial count into the next one
    logic fb_rst_n;

    pll_ctrl_sync reset_release (.clk(fb_half), .rst_n(clear_n), .d(1'b1), .q(fb_rst_n));

    // each edge counts with an enable synchronised on that same edge
    logic rise_first, rise_enable, rise_last;
    logic fall_first, fall_enable, fall_last;

    always_ff @(posedge fb_half or negedge fb_rst_n)
        if (!fb_rst_n) begin
            rise_first <= 1'b0;
            rise_enable <= 1'b0;
            rise_last <= 1'b0;
            rise_count <= '0;
            fb_toggle <= 1'b0;
        end else begin
            rise_first <= run;
            rise_enable <= rise_first;
            rise_last <= rise_enable;
            if (rise_enable && !rise_last)
                rise_count <= 9'd1;
            else if (rise_enable)
                rise_count <= rise_count + 9'd1;
            // one rising edge after the stop, so the falling-edge enable has already dropped
            if (rise_last && !rise_enable)
                fb_toggle <= ~fb_toggle;
        end

    always_ff @(negedge fb_half or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fall_first <= 1'b0;
            fall_enable <= 1'b0;
            fall_last <= 1'b0;
            fall_count <= '0;
        end else begin
            fall_first <= run;
            fall_enable <= fall_first;
            fall_last <= fall_enable;
            if (fall_enable && !fall_last)
                fall_count <= 9'd1;
            else if (fall_enable)
                fall_count <= fall_count + 9'd1;
        end

endmodule
