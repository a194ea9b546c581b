module pll_ctrl_lock #(
    parameter int LOCK_CYCLES = 64,
    parameter int STABLE_CYCLES = 1024,
    parameter int WIDE_LIMIT = 4,
    parameter int ACQUIRE_CYCLES = 1024
) (
    input  logic clk_ctrl,
    input  logic rst_n,
    input  logic run,
    input  logic wide,
    input  logic count_off,
    output logic lock,
    output logic lock_stable,
    output logic lost
);

    logic [10:0] clean;
    logic [10:0] waited;
    logic [15:0] history;
    logic [4:0]  wide_count;

    // wide samples in the last 16 cycles, this one included
    always_comb begin
        wide_count = {4'd0, wide};
        for (int index = 0; index < 15; index++)
            wide_count = wide_count + {4'd0, history[index]};
    end

    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n) begin
            clean <= '0;
            waited <= '0;
            history <= '0;
            lock <= 1'b0;
            lock_stable <= 1'b0;
            lost <= 1'b0;
        end else if (!run) begin
            clean <= '0;
            waited <= '0;
            history <= '0;
            lock <= 1'b0;
            lock_stable <= 1'b0;
            lost <= 1'b0;
        end else begin
            history <= {history[14:0], wide};
            lost <= 1'b0;
            if (lock && (wide_count >= 5'(WIDE_LIMIT) || count_off)) begin
                lost <= 1'b1;
                lock <= 1'b0;
                lock_stable <= 1'b0;
                clean <= '0;
                waited <= '0;
                history <= '0;
            end else if (!lock && waited == 11'(ACQUIRE_CYCLES - 1)) begin
                // a loop that has not locked by now is lost as well
                lost <= 1'b1;
                waited <= '0;
                clean <= wide ? '0 : clean + 11'd1;
            end else begin
                if (!lock)
                    waited <= waited + 11'd1;
                if (wide)
                    clean <= '0;
                else if (!lock && clean == 11'(LOCK_CYCLES - 1)) begin
                    lock <= 1'b1;
                    clean <= '0;
                end else if (lock && !lock_stable && clean == 11'(STABLE_CYCLES - 1))
                    lock_stable <= 1'b1;
                else if (!lock_stable)
                    clean <= clean + 11'd1;
            end
        end

endmodule
