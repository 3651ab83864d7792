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
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic [23:0] phase_count,
    output logic [23:0] period_count
);

    typedef enum logic [1:0] {IDLE, ARMED, COUNTING, FINISHED} state_t;

    state_t       state;
    logic [1:0]   start_sync;
    logic         start_last;
    logic         start_rise;
    logic [7:0]   periods_left;
    logic [15:0]  balance;
    logic [15:0]  balance_next;
    logic         unbalanced;

    logic         ref_early_level, ref_early_toggle, ref_late_level, ref_late_toggle, ref_stale;
    logic         sig_early_level, sig_early_toggle, sig_late_level, sig_late_toggle, sig_stale;
    logic         ref_early_rise, ref_late_rise;
    logic         close_early, close_late;
    logic         count_early, count_late;
    logic         edges_early, edges_late;
    logic [1:0]   phase_step;
    logic [1:0]   period_step;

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
    assign close_early = ref_early_rise && periods_left == 8'd1;
    assign close_late = ref_late_rise && periods_left == 8'd1;

    // half clocks inside the window, which opens and closes on a reference rise
    always_comb begin
        count_early = 1'b0;
        count_late = 1'b0;
        edges_early = 1'b0;
        edges_late = 1'b0;
        if (state == ARMED) begin
            count_early = ref_early_rise;
            count_late = ref_early_rise || ref_late_rise;
            edges_late = ref_early_rise;
        end else if (state == COUNTING) begin
            count_early = !close_early;
            count_late = !close_early && !close_late;
            edges_early = 1'b1;
            edges_late = !close_early;
        end
    end

    assign period_step = {1'b0, count_early} + {1'b0, count_late};
    assign phase_step = {1'b0, count_early && (ref_early_level ^ sig_early_level)}
                      + {1'b0, count_late && (ref_late_level ^ sig_late_level)};

    // Edge balance, reference edges up and signal edges down. 16 bits cannot wrap, because a window
    // lasts at most 256 x 2048 clocks and the lockout passes one edge in 16.5 clocks.
    always_comb begin
        balance_next = balance;
        if (edges_early)
            balance_next = balance_next + {15'd0, ref_early_toggle} - {15'd0, sig_early_toggle};
        if (edges_late)
            balance_next = balance_next + {15'd0, ref_late_toggle} - {15'd0, sig_late_toggle};
        unbalanced = $signed(balance_next) > 16'sd1 || $signed(balance_next) < -16'sd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end

    // a window of 0 runs 256 periods, because periods_left wraps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            error <= 1'b0;
            phase_count <= '0;
            period_count <= '0;
            periods_left <= '0;
            balance <= '0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_rise) begin
                        state <= ARMED;
                        error <= 1'b0;
                        phase_count <= '0;
                        period_count <= '0;
                        periods_left <= window;
                        balance <= '0;
                    end
                end

                ARMED: begin
                    if (ref_stale || sig_stale) begin
                        state <= FINISHED;
                        error <= 1'b1;
                    end else if (ref_early_rise || ref_late_rise) begin
                        state <= COUNTING;
                        period_count <= {22'd0, period_step};
                        phase_count <= {22'd0, phase_step};
                        balance <= balance_next;
                    end
                end

                COUNTING: begin
                    period_count <= period_count + {22'd0, period_step};
                    phase_count <= phase_count + {22'd0, phase_step};
                    balance <= balance_next;
                    if (ref_stale || sig_stale) begin
                        state <= FINISHED;
                        error <= 1'b1;
                    end else if (ref_early_rise || ref_late_rise) begin
                        periods_left <= periods_left - 8'd1;
                        if (periods_left == 8'd1) begin
                            state <= FINISHED;
                            error <= unbalanced;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
