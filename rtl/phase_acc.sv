`timescale 1ns / 100ps

module phase_acc_channel (
    input  logic clk,
    input  logic rst_n,
    input  logic watch,
    input  logic comparator,
    output logic level,
    output logic toggle,
    output logic rise,
    output logic stale
);

    localparam logic [4:0] LOCKOUT = 5'd16;

    logic [1:0] sync;
    logic [4:0] hold;
    logic [9:0] quiet;

    assign toggle = hold == '0 && sync[1] != level;
    assign rise = toggle && sync[1];
    assign stale = watch && !toggle && &quiet;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync <= '0;
            level <= 1'b0;
            hold <= '0;
            quiet <= '0;
        end else begin
            sync <= {sync[0], comparator};

            if (toggle) begin
                level <= sync[1];
                hold <= LOCKOUT;
            end else if (hold != '0) begin
                hold <= hold - 5'd1;
            end

            if (!watch || toggle)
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

    state_t      state;
    logic [1:0]  start_sync;
    logic        start_last;
    logic [7:0]  periods_left;
    logic [9:0]  balance;
    logic [9:0]  balance_next;
    logic        ref_level, ref_toggle, ref_rise, ref_stale;
    logic        sig_level, sig_toggle, sig_stale;
    logic        start_rise;
    logic        unbalanced;

    assign busy = state == ARMED || state == COUNTING;
    assign done = state == FINISHED;
    assign start_rise = start_sync[1] && !start_last;

    phase_acc_channel reference (
        .clk(clk), .rst_n(rst_n), .watch(busy), .comparator(cmp_ref),
        .level(ref_level), .toggle(ref_toggle), .rise(ref_rise), .stale(ref_stale)
    );

    phase_acc_channel signal (
        .clk(clk), .rst_n(rst_n), .watch(busy), .comparator(cmp_sig),
        .level(sig_level), .toggle(sig_toggle), .rise(), .stale(sig_stale)
    );

    // edge balance over the window, ref edges up and sig edges down
    always_comb begin
        balance_next = balance;
        if (ref_toggle && !sig_toggle)
            balance_next = balance + 10'd1;
        else if (sig_toggle && !ref_toggle)
            balance_next = balance - 10'd1;
        unbalanced = $signed(balance_next) > 10'sd1 || $signed(balance_next) < -10'sd1;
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
                    end else if (ref_rise) begin
                        state <= COUNTING;
                    end
                end

                COUNTING: begin
                    period_count <= period_count + 24'd1;
                    phase_count <= phase_count + {23'd0, ref_level ^ sig_level};
                    balance <= balance_next;
                    if (ref_stale || sig_stale) begin
                        state <= FINISHED;
                        error <= 1'b1;
                    end else if (ref_rise) begin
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
