`timescale 1ns / 100ps

module phase_acc_channel (
    input  logic clk,
    input  logic rst_n,
    input  logic watch,
    input  logic comparator,
    output logic early_level,
    output logic early_toggle,
    output logic late_level,
    output logic late_toggle,
    output logic stale
);

    // half clocks, so that a second edge within 16 clocks is ignored
    localparam logic [5:0] LOCKOUT = 6'd32;

    logic [1:0] sync;
    logic [1:0] fall_sync;
    logic       fall_sample;
    logic       level;
    logic [5:0] hold;
    logic [5:0] early_hold;
    logic [9:0] quiet;

    // Every clock takes two samples in time order, the falling-edge one (early) and then the
    // rising-edge one (late), and each can be an edge.
    assign early_toggle = hold == '0 && fall_sample != level;
    assign early_level = early_toggle ? fall_sample : level;
    assign early_hold = early_toggle ? LOCKOUT : hold - {5'd0, hold != '0};

    assign late_toggle = early_hold == '0 && sync[1] != early_level;
    assign late_level = late_toggle ? sync[1] : early_level;

    assign stale = watch && !early_toggle && !late_toggle && &quiet;

    // falling-edge synchroniser, level registers only
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_sync <= '0;
        else
            fall_sync <= {fall_sync[0], comparator};
    end

    // The falling-edge sample is retimed here before any logic sees it, so every path that
    // leaves the falling-edge flops is a bare half-clock path.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync <= '0;
            fall_sample <= 1'b0;
            level <= 1'b0;
            hold <= '0;
            quiet <= '0;
        end else begin
            sync <= {sync[0], comparator};
            fall_sample <= fall_sync[1];
            level <= late_level;

            if (late_toggle)
                hold <= LOCKOUT;
            else if (early_hold != '0)
                hold <= early_hold - 6'd1;
            else
                hold <= '0;

            if (!watch || early_toggle || late_toggle)
                quiet <= '0;
            else
                quiet <= quiet + 10'd1;
        end
    end

endmodule

module phase_acc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  window,
    input  logic        cmp_ref,
    input  logic        cmp_sig,
    output logic [1:0]  chop,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic [23:0] phase_count,
    output logic [23:0] period_count
);

    // Periods left out of both counts at the start of every chopping state: the period that holds
    // the toggle and three more while the couplers settle.
    localparam int BLANK = 4;

    // A window shorter than 4 x (BLANK + 1) periods runs as that shortest window, so every state
    // still counts one period. A window that is not a multiple of four drops its last one to
    // three periods.
    localparam logic [6:0] SHORTEST = BLANK + 1;

    typedef enum logic [1:0] {IDLE, ARMED, COUNTING, FINISHED} state_t;

    state_t       state;
    logic [1:0]   start_sync;
    logic         start_last;
    logic         start_rise;
    logic [6:0]   quarter;
    logic [6:0]   length;
    logic [6:0]   position;
    logic [1:0]   segment;
    logic [15:0]  balance;
    logic [15:0]  balance_next;
    logic         unbalanced;
    logic         stretch_unbalanced;

    logic         ref_early_level, ref_early_toggle, ref_late_level, ref_late_toggle, ref_stale;
    logic         sig_early_level, sig_early_toggle, sig_late_level, sig_late_toggle, sig_stale;
    logic         ref_early_rise, ref_late_rise, ref_rise;
    logic         sig_early_rise, sig_late_rise;
    logic         stale;
    logic         last_period, closing, close_early;
    logic         counted_now, counted_after;
    logic         stretch_open, stretch_close;
    logic         count_early, count_late;
    logic         edges_early, edges_late;
    logic [1:0]   phase_step;
    logic [1:0]   period_step;

    logic [1:0]   following;
    logic [1:0]   target;
    logic [1:0]   target_next;
    logic [1:0]   chop_next;
    logic         open_window, next_segment;
    logic         pending, ready_early, ready_late;
    logic         lagging_early, lagging_late;
    logic         fire;

    assign busy = state == ARMED || state == COUNTING;
    assign done = state == FINISHED;
    assign start_rise = start_sync[1] && !start_last;

    phase_acc_channel reference (
        .clk(clk), .rst_n(rst_n), .watch(busy), .comparator(cmp_ref),
        .early_level(ref_early_level), .early_toggle(ref_early_toggle),
        .late_level(ref_late_level), .late_toggle(ref_late_toggle), .stale(ref_stale)
    );

    phase_acc_channel signal (
        .clk(clk), .rst_n(rst_n), .watch(busy), .comparator(cmp_sig),
        .early_level(sig_early_level), .early_toggle(sig_early_toggle),
        .late_level(sig_late_level), .late_toggle(sig_late_toggle), .stale(sig_stale)
    );

    assign ref_early_rise = ref_early_toggle && ref_early_level;
    assign ref_late_rise = ref_late_toggle && ref_late_level;
    assign ref_rise = ref_early_rise || ref_late_rise;
    assign sig_early_rise = sig_early_toggle && sig_early_level;
    assign sig_late_rise = sig_late_toggle && sig_late_level;
    assign stale = ref_stale || sig_stale;

    // periods per state
    assign quarter = window == 8'd0 ? 7'd64 : {1'b0, window[7:2]};

    // period position, by reference rises
    assign last_period = position == length - 7'd1;
    assign closing = state == COUNTING && ref_rise && last_period && segment == 2'd3;
    assign close_early = closing && ref_early_rise;
    assign counted_now = state == COUNTING && position >= BLANK;
    assign counted_after = state == COUNTING && !last_period && position + 7'd1 >= BLANK;
    assign stretch_open = ref_rise && !counted_now && counted_after;
    assign stretch_close = ref_rise && counted_now && !counted_after;

    // A half clock with a reference rise is counted with the period that the rise opens, while
    // its edges go with the period that the rise closes.
    assign count_early = ref_early_rise ? counted_after : counted_now;
    assign count_late = ref_rise ? counted_after : counted_now;
    assign edges_early = counted_now;
    assign edges_late = ref_early_rise ? counted_after : counted_now;

    assign period_step = {1'b0, count_early} + {1'b0, count_late};
    assign phase_step = {1'b0, count_early && (ref_early_level ^ sig_early_level)}
                      + {1'b0, count_late && (ref_late_level ^ sig_late_level)};

    // Edge balance, reference edges up and signal edges down, checked over each state's counted
    // periods. Blanked periods are left out, because a comparator may recross there while its
    // coupler settles, and the silence timer still watches them. 16 bits cannot wrap, because a
    // state lasts at most 64 x 2048 clocks and the lockout passes one edge in 16.5 clocks.
    always_comb begin
        balance_next = stretch_open ? '0 : balance;
        if (edges_early)
            balance_next = balance_next + {15'd0, ref_early_toggle} - {15'd0, sig_early_toggle};
        if (edges_late)
            balance_next = balance_next + {15'd0, ref_late_toggle} - {15'd0, sig_late_toggle};
        stretch_unbalanced = stretch_close
                          && ($signed(balance_next) > 16'sd1 || $signed(balance_next) < -16'sd1);
    end

    // chopping state, Gray order 00 01 11 10
    assign open_window = state == ARMED && ref_rise && !stale;
    assign next_segment = state == COUNTING && ref_rise && last_period && segment != 2'd3 && !stale;

    assign following = segment + 2'd1;
    assign target_next = open_window ? 2'b00
                       : next_segment ? {following[1], following[1] ^ following[0]}
                       : target;

    // A toggle waits for the lagging channel's accepted rise (cmp_ref's while the channels are
    // exchanged). Both waves are then on one side for 180 deg less the lag, so a channel exchange
    // moves no comparator and a polarity exchange inverts both. A channel exchange after the
    // leading channel's rise would add two edges to one comparator.
    assign pending = state == COUNTING && chop != target;
    assign ready_early = (pending && !close_early)
                      || ((open_window || next_segment) && ref_early_rise);
    assign ready_late = (pending && !closing) || open_window || next_segment;
    assign lagging_early = chop[1] ? ref_early_rise : sig_early_rise;
    assign lagging_late = chop[1] ? ref_late_rise : sig_late_rise;
    assign fire = !stale && chop != target_next
               && ((ready_early && lagging_early) || (ready_late && lagging_late));

    // One bit a toggle, polarity first, so that after a window that ended early in 11 the next
    // window reaches 00 through 10.
    assign chop_next = !fire ? chop : chop[0] != target_next[0] ? chop ^ 2'b01 : chop ^ 2'b10;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chop <= 2'b00;
            target <= 2'b00;
        end else begin
            chop <= chop_next;
            target <= target_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            error <= 1'b0;
            phase_count <= '0;
            period_count <= '0;
            length <= SHORTEST;
            position <= '0;
            segment <= '0;
            balance <= '0;
            unbalanced <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_rise) begin
                        state <= ARMED;
                        error <= 1'b0;
                        phase_count <= '0;
                        period_count <= '0;
                        length <= quarter < SHORTEST ? SHORTEST : quarter;
                        unbalanced <= 1'b0;
                    end
                end

                ARMED: begin
                    if (stale) begin
                        state <= FINISHED;
                        error <= 1'b1;
                    end else if (ref_rise) begin
                        state <= COUNTING;
                        position <= '0;
                        segment <= '0;
                    end
                end

                COUNTING: begin
                    period_count <= period_count + {22'd0, period_step};
                    phase_count <= phase_count + {22'd0, phase_step};
                    balance <= balance_next;
                    if (stretch_unbalanced)
                        unbalanced <= 1'b1;
                    if (stale) begin
                        state <= FINISHED;
                        error <= 1'b1;
                    end else if (ref_rise) begin
                        if (!last_period) begin
                            position <= position + 7'd1;
                        end else if (segment != 2'd3) begin
                            position <= '0;
                            segment <= segment + 2'd1;
                        end else begin
                            state <= FINISHED;
                            error <= unbalanced || stretch_unbalanced;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
