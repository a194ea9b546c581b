module pll_ctrl #(
    // 3.1 us at 62.5 MHz. The pump's force divider charges C1 from 0 V past R1's bypass with a time
    // constant of 0.16 to 0.29 us, so C1 has settled within 1 mV by 2 us at every corner. The swing and
    // vb_osc are back within 0.31 us of bias_en after any off time, and the rest covers the varactor
    // nodes, which the swing pulls at start-up and which return over about 1 us, so the first window
    // reads within about 0.1 count of the settled oscillator
    parameter int START_CYCLES = 192,
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW = 256,
    // largest kept error in counts: the pump window ends 0.405 V from vdd/2 at 1.71 V, which at
    // 80 MHz/V reaches 32 MHz, or 4.1 counts of 7.8 MHz. The lowest K_VCO measured is 102 MHz/V
    // (ss_hot), so the limit is conservative and still above the 27 MHz search residual
    parameter int CAL_LIMIT = 4
) (
    input  logic       clk_ctrl,
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       pd_wide,

    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,

    output logic [3:0] band,
    output logic       force_en,
    output logic       cp_en,
    output logic       bias_en,
    output logic       lock,
    output logic       lock_stable,
    output logic       lol,
    output logic       cal_fail
);

    localparam logic [9:0] TARGET = 10'd512;

    typedef enum logic [3:0] {
        OFF = 4'd0,
        START = 4'd1,
        SEARCH = 4'd2,
        CHOOSE = 4'd3,
        TRACK = 4'd4
    } state_t;

    localparam logic [1:0] ADDRESS_CTRL = 2'd0;
    localparam logic [1:0] ADDRESS_BAND = 2'd1;
    localparam logic [1:0] ADDRESS_STATUS = 2'd2;
    localparam logic [1:0] ADDRESS_COUNT = 2'd3;

    state_t state;

    // registers
    logic       enable;
    logic       auto_relock;
    logic       band_override;
    logic [3:0] override_code;
    logic [9:0] last_count;
    logic [1:0] count_high;
    logic       count_second;

    logic write_ctrl, write_status, restart, stop, clear_lol;
    assign write_ctrl = reg_we && reg_addr == ADDRESS_CTRL;
    assign write_status = reg_we && reg_addr == ADDRESS_STATUS;
    assign restart = write_ctrl && reg_wdata[0] && !enable;
    assign stop = write_ctrl && !reg_wdata[0];
    assign clear_lol = write_status && reg_wdata[2];

    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b1;
            auto_relock <= 1'b0;
            band_override <= 1'b0;
            override_code <= '0;
        end else if (reg_we)
            case (reg_addr)
                ADDRESS_CTRL: {band_override, auto_relock, enable} <= reg_wdata[2:0];
                ADDRESS_BAND: override_code <= reg_wdata[3:0];
                default: ;
            endcase

    // COUNT reads low byte first; its high bits are held for the second read
    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n) begin
            count_high <= '0;
            count_second <= 1'b0;
        end else if (reg_re && reg_addr == ADDRESS_COUNT) begin
            count_second <= !count_second;
            if (!count_second)
                count_high <= last_count[9:8];
        end

    logic [7:0] count_byte;
    assign count_byte = count_second ? {6'd0, count_high} : last_count[7:0];

    always_comb
        case (reg_addr)
            ADDRESS_CTRL: reg_rdata = {5'd0, band_override, auto_relock, enable};
            ADDRESS_BAND: reg_rdata = {override_code, band};
            ADDRESS_STATUS: reg_rdata = {state, cal_fail, lol, lock_stable, lock};
            default: reg_rdata = count_byte;
        endcase

    // frequency counter
    logic       count_start, count_abort, count_busy, count_done;
    logic [9:0] count;

    pll_ctrl_counter #(.WINDOW(WINDOW)) counter (
        .clk_ctrl(clk_ctrl), .rst_n(rst_n), .fb_half(fb_half),
        .start(count_start), .abort(count_abort),
        .busy(count_busy), .done(count_done), .count(count)
    );

    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n)
            last_count <= '0;
        else if (count_done)
            last_count <= count;

    // reference watchdog: stopped is in the fb_half domain, so it reaches the outputs while clk_ctrl is
    // still; the clk_ctrl domain takes its synchronised copy as a loss of lock once its clock returns
    logic ref_stopped, stop_seen, stop_seen_last, stop_rise;

    pll_ctrl_watchdog watchdog (
        .clk_ctrl(clk_ctrl), .rst_n(rst_n), .fb_half(fb_half), .stopped(ref_stopped), .stopped_sync(stop_seen)
    );

    assign stop_rise = stop_seen && !stop_seen_last;

    // each output is one gate of two flip-flops that never move together: ref_stopped rises only after
    // clk_ctrl has been still for many cycles and falls only after the held values have been cleared
    logic lock_held, lock_stable_held, lol_held;
    assign lock = lock_held && !ref_stopped;
    assign lock_stable = lock_stable_held && !ref_stopped;
    assign lol = lol_held || ref_stopped;

    // lock detector
    logic wide, window_locked, count_off, lost;

    pll_ctrl_sync wide_synchroniser (.clk(clk_ctrl), .rst_n(rst_n), .d(pd_wide), .q(wide));

    function automatic logic [9:0] distance(input logic [9:0] value);
        distance = value >= TARGET ? value - TARGET : TARGET - value;
    endfunction

    assign count_off = count_done && window_locked && distance(count) >= 10'd2;

    pll_ctrl_lock detector (
        .clk_ctrl(clk_ctrl), .rst_n(rst_n), .run(state == TRACK && !stop_seen), .wide(wide), .count_off(count_off),
        .lock(lock_held), .lock_stable(lock_stable_held), .lost(lost)
    );

    // sequencer and band search
    logic [7:0] wait_cycles;
    logic [1:0] step;
    logic [3:0] code;
    logic [3:0] trial;
    logic       recount;
    logic       override_active;
    logic [9:0] counts [0:4];
    logic [1:0] fast_step;
    logic [1:0] slow_step;

    logic       fast;
    logic [3:0] decided;
    logic [9:0] own_count, neighbour_count, own_error, neighbour_error;
    logic       take_neighbour;

    assign fast = count > TARGET;
    assign decided = fast ? trial : code;
    assign own_count = (code == 4'd0 || code == 4'd15) ? counts[4] : counts[fast_step];
    assign neighbour_count = counts[slow_step];
    assign own_error = distance(own_count);
    assign neighbour_error = distance(neighbour_count);
    assign take_neighbour = code != 4'd15 && neighbour_error < own_error;

    assign count_start = (state == SEARCH && !count_busy && !count_done && wait_cycles == 8'd0)
                         || (state == TRACK && !count_busy && !count_done);
    assign count_abort = stop || (state == TRACK && lost) || stop_seen;

    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n) begin
            state <= START;
            wait_cycles <= 8'(START_CYCLES - 1);
            step <= '0;
            code <= '0;
            trial <= 4'b1000;
            recount <= 1'b0;
            override_active <= 1'b0;
            fast_step <= '0;
            slow_step <= '0;
            for (int index = 0; index < 5; index++)
                counts[index] <= '0;
            band <= 4'b1000;
            bias_en <= 1'b1;
            force_en <= 1'b1;
            cp_en <= 1'b0;
            lol_held <= 1'b0;
            cal_fail <= 1'b0;
            window_locked <= 1'b0;
            stop_seen_last <= 1'b0;
        end else begin
            stop_seen_last <= stop_seen;
            if (clear_lol)
                lol_held <= 1'b0;
            if (count_start)
                window_locked <= lock_held;

            if (stop) begin
                state <= OFF;
                bias_en <= 1'b0;
                force_en <= 1'b0;
                cp_en <= 1'b0;
            end else if (restart) begin
                state <= START;
                wait_cycles <= 8'(START_CYCLES - 1);
                lol_held <= 1'b0;
                cal_fail <= 1'b0;
                band <= 4'b1000;
                bias_en <= 1'b1;
                force_en <= 1'b1;
                cp_en <= 1'b0;
            end else begin
                case (state)
                    START:
                        if (wait_cycles != 8'd0)
                            wait_cycles <= wait_cycles - 8'd1;
                        else begin
                            override_active <= band_override;
                            step <= '0;
                            code <= '0;
                            trial <= 4'b1000;
                            recount <= 1'b0;
                            if (band_override) begin
                                band <= override_code;
                                state <= TRACK;
                                force_en <= 1'b0;
                                cp_en <= 1'b1;
                            end else begin
                                band <= 4'b1000;
                                wait_cycles <= 8'(SETTLE_CYCLES - 1);
                                state <= SEARCH;
                            end
                        end

                    SEARCH:
                        if (wait_cycles != 8'd0)
                            wait_cycles <= wait_cycles - 8'd1;
                        else if (count_done) begin
                            if (recount) begin
                                counts[4] <= count;
                                state <= CHOOSE;
                            end else begin
                                counts[step] <= count;
                                if (fast) begin
                                    code <= trial;
                                    fast_step <= step;
                                end else
                                    slow_step <= step;
                                if (step != 2'd3) begin
                                    step <= step + 2'd1;
                                    trial <= decided | (4'b0100 >> step);
                                    band <= decided | (4'b0100 >> step);
                                    wait_cycles <= 8'(SETTLE_CYCLES - 1);
                                end else if (decided == 4'd0 || decided == 4'd15) begin
                                    // an end code has no counted neighbour on one side, so it is counted again
                                    recount <= 1'b1;
                                    band <= decided;
                                    wait_cycles <= 8'(SETTLE_CYCLES - 1);
                                end else
                                    state <= CHOOSE;
                            end
                        end

                    CHOOSE: begin
                        band <= take_neighbour ? code + 4'd1 : code;
                        cal_fail <= (take_neighbour ? neighbour_error : own_error) > 10'(CAL_LIMIT);
                        force_en <= 1'b0;
                        cp_en <= 1'b1;
                        state <= TRACK;
                    end

                    TRACK: begin
                        if (override_active)
                            band <= override_code;
                    end

                    default: ;
                endcase

                // lock lost in tracking, or the reference stopped and came back in any state but off
                if ((state == TRACK && lost) || (stop_rise && state != OFF)) begin
                    lol_held <= 1'b1;
                    if (auto_relock) begin
                        state <= START;
                        wait_cycles <= 8'(START_CYCLES - 1);
                        cal_fail <= 1'b0;
                        band <= 4'b1000;
                        force_en <= 1'b1;
                        cp_en <= 1'b0;
                    end
                end
            end
        end

endmodule
