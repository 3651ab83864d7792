`timescale 1ns / 1fs

module phase_acc_tb;

    localparam real CLOCK_PERIOD = 15.625;
    localparam real HALF_CLOCK = CLOCK_PERIOD / 2.0;
    localparam real REF_PERIOD = 1.0e9 * `CLOCK_RATIO / 64.0e6;
    localparam real CLOCKS_PER_PERIOD = REF_PERIOD / CLOCK_PERIOD;

    localparam int IDLE = 0;
    localparam int ARMED = 1;
    localparam int COUNTING = 2;
    localparam int FINISHED = 3;
    localparam int LOCKOUT_HALVES = 32;
    localparam int STALE_CLOCKS = 1024;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [7:0]  window = 8'd8;
    logic        cmp_ref = 1'b0;
    logic        cmp_sig = 1'b0;
    logic        busy, done, error;
    logic [23:0] phase_count, period_count;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    phase_acc dut (
        .clk(clk), .rst_n(rst_n), .start(start), .window(window),
        .cmp_ref(cmp_ref), .cmp_sig(cmp_sig),
        .busy(busy), .done(done), .error(error),
        .phase_count(phase_count), .period_count(period_count)
    );

    initial begin
        #3.1;
        forever #(HALF_CLOCK) clk = ~clk;
    end

    // reference model

    int         model_state;
    bit         model_error;
    int         model_phase;
    int         model_period;
    int         model_left;
    int         model_balance;
    logic [1:0] model_level;
    int         model_since [0:1];
    int         model_quiet [0:1];

    // Samples are shifted in at the low end, two bits per rising edge (bit 0 for cmp_ref, bit 1
    // for cmp_sig). A falling-edge sample goes with the rising edge after it, and the logic acts
    // on the samples of one rising edge two rising edges later.
    logic [1:0] fall_taken;
    logic [5:0] fall_seen;
    logic [5:0] rise_seen;
    logic [3:0] start_seen;

    task model_reset();
        model_state = IDLE;
        model_error = 1'b0;
        model_phase = 0;
        model_period = 0;
        model_left = 0;
        model_balance = 0;
        model_level = 2'b00;
        for (int channel = 0; channel < 2; channel++) begin
            model_since[channel] = LOCKOUT_HALVES + 1;
            model_quiet[channel] = 0;
        end
        fall_taken = 2'b00;
        fall_seen = '0;
        rise_seen = '0;
        start_seen = '0;
    endtask

    // a channel takes a new level unless it is within the lockout
    function bit accepts(input int channel, input logic value);
        if (model_since[channel] <= LOCKOUT_HALVES)
            model_since[channel]++;
        accepts = value != model_level[channel] && model_since[channel] > LOCKOUT_HALVES;
        if (accepts) begin
            model_level[channel] = value;
            model_since[channel] = 0;
        end
    endfunction

    // one clock, the falling-edge sample first, indexed by 2 * half + channel
    task model_clock(input logic [1:0] fall, input logic [1:0] rise, input bit start_edge,
                     input logic [7:0] periods);
        logic [3:0] toggled;
        logic [3:0] level_after;
        bit         watched;
        bit         stale;
        bit         closed;
        int         opened;

        watched = model_state == ARMED || model_state == COUNTING;

        // lockout
        toggled[0] = accepts(0, fall[0]);
        toggled[1] = accepts(1, fall[1]);
        level_after[1:0] = model_level;
        toggled[2] = accepts(0, rise[0]);
        toggled[3] = accepts(1, rise[1]);
        level_after[3:2] = model_level;

        // silent channels
        stale = 1'b0;
        for (int channel = 0; channel < 2; channel++) begin
            if (watched && !toggled[channel] && !toggled[2 + channel])
                model_quiet[channel]++;
            else
                model_quiet[channel] = 0;
            if (model_quiet[channel] >= STALE_CLOCKS)
                stale = 1'b1;
        end

        // window
        case (model_state)
            IDLE, FINISHED: begin
                if (start_edge) begin
                    model_state = ARMED;
                    model_error = 1'b0;
                    model_phase = 0;
                    model_period = 0;
                    model_left = periods == 8'd0 ? 256 : int'(periods);
                    model_balance = 0;
                end
            end

            ARMED: begin
                if (stale) begin
                    model_state = FINISHED;
                    model_error = 1'b1;
                end else begin
                    opened = -1;
                    for (int half = 0; half < 2; half++)
                        if (opened < 0 && toggled[2 * half] && level_after[2 * half])
                            opened = half;
                    if (opened >= 0) begin
                        model_state = COUNTING;
                        for (int half = opened; half < 2; half++) begin
                            model_period++;
                            model_phase += int'(level_after[2 * half] ^ level_after[2 * half + 1]);
                            if (half > opened)
                                model_balance += int'(toggled[2 * half]) - int'(toggled[2 * half + 1]);
                        end
                    end
                end
            end

            COUNTING: begin
                closed = 1'b0;
                for (int half = 0; half < 2; half++) begin
                    if (!closed) begin
                        model_balance += int'(toggled[2 * half]) - int'(toggled[2 * half + 1]);
                        if (toggled[2 * half] && level_after[2 * half]) begin
                            model_left--;
                            closed = model_left == 0;
                        end
                        if (!closed) begin
                            model_period++;
                            model_phase += int'(level_after[2 * half] ^ level_after[2 * half + 1]);
                        end
                    end
                end
                if (stale) begin
                    model_state = FINISHED;
                    model_error = 1'b1;
                end else if (closed) begin
                    model_state = FINISHED;
                    model_error = model_balance > 1 || model_balance < -1;
                end
            end

            default: model_state = IDLE;
        endcase
    endtask

    always @(negedge rst_n)
        model_reset();

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            fall_seen = {fall_seen[3:0], fall_taken};
            rise_seen = {rise_seen[3:0], cmp_sig, cmp_ref};
            start_seen = {start_seen[2:0], start};
            model_clock(fall_seen[5:4], rise_seen[5:4], start_seen[2] && !start_seen[3], window);
        end
    end

    // outputs change on rising edges only, so the falling edge compares them
    always @(negedge clk) begin
        if (rst_n === 1'b1)
            fall_taken = {cmp_sig, cmp_ref};
        compare();
    end

    // checks

    string case_name = "";
    int    case_mismatches = 0;
    int    group_cases = 0;
    int    group_failing = 0;
    bit    case_failed = 1'b0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            case_failed = 1'b1;
            $display("FAIL at %t: %s: %s", $realtime, case_name, what);
        end
    endtask

    task count_unknown(input string where);
        logic [50:0] outputs;
        int          bad;
        outputs = {busy, done, error, phase_count, period_count};
        if ($isunknown(outputs)) begin
            bad = 0;
            for (int i = 0; i < 51; i++)
                if ($isunknown(outputs[i]))
                    bad++;
            $display("FAIL at %t: %0d unknown output bits %s", $realtime, bad, where);
            unknown_outputs += bad;
        end
    endtask

    task compare();
        logic [50:0] seen, expected;
        seen = {busy, done, error, phase_count, period_count};
        expected = {model_state == ARMED || model_state == COUNTING, model_state == FINISHED, model_error,
                    model_phase[23:0], model_period[23:0]};
        if (reset_seen) begin
            if ($isunknown(seen))
                count_unknown("against the model");
            if (seen !== expected) begin
                case_mismatches++;
                if (case_mismatches == 1)
                    $display("FAIL at %t: %s: busy done error phase period %b %b %b %0d %0d, model %b %b %b %0d %0d",
                             $realtime, case_name, busy, done, error, phase_count, period_count,
                             expected[50], expected[49], expected[48], expected[47:24], expected[23:0]);
            end
        end
    endtask

    task automatic reset_values(input string where);
        count_unknown(where);
        check(busy === 1'b0 && done === 1'b0 && error === 1'b0 && phase_count === '0 && period_count === '0,
              {"reset values ", where});
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_mismatches = 0;
        case_failed = 1'b0;
    endtask

    task automatic end_case();
        if (case_mismatches != 0) begin
            failures++;
            case_failed = 1'b1;
            $display("FAIL: %s: %0d clocks differ from the model", case_name, case_mismatches);
        end
        group_cases++;
        if (case_failed)
            group_failing++;
    endtask

    task automatic end_group(input string name);
        $display("%-26s %3d cases, %0d failing", name, group_cases, group_failing);
        group_cases = 0;
        group_failing = 0;
    endtask

    // comparator stimulus

    int  generation [0:1] = '{0, 0};
    real jitter = 0.0;
    bit  chatter = 1'b0;

    task automatic drive(input int channel, input logic value, input real delay);
        if (channel == 0)
            cmp_ref <= #(delay) value;
        else
            cmp_sig <= #(delay) value;
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $urandom_range(100000, 0) / 100000.0;
    endfunction

    // glitches after an edge, all within the lockout, ending on the new level
    task automatic bounce(input int channel, input logic value);
        real at;
        repeat ($urandom_range(3, 1)) begin
            at = uniform(10.0, 200.0);
            drive(channel, !value, at);
            drive(channel, value, at + uniform(0.5, 30.0));
        end
    endtask

    // square wave rising at origin + offset + n period, every edge moved by up to jitter
    task automatic square(input int channel, input real origin, input real offset, input real period,
                          input bit invert, input int own);
        real  edge_time;
        logic value;
        int   n;
        n = 0;
        forever begin
            edge_time = origin + offset + n * period / 2.0 + uniform(-jitter, jitter);
            if (edge_time > $realtime)
                #(edge_time - $realtime);
            if (generation[channel] != own)
                return;
            value = (n % 2 == 0) ^ invert;
            drive(channel, value, 0.0);
            if (chatter)
                bounce(channel, value);
            n++;
        end
    endtask

    // random toggles: some inside the lockout, some past the silence limit
    task automatic scatter(input int channel, input int short_share, input int long_share, input int own);
        int  pick;
        real gap;
        forever begin
            pick = $urandom_range(99, 0);
            if (pick < short_share)
                gap = uniform(0.5, 300.0);
            else if (pick < short_share + long_share)
                gap = uniform(12000.0, 24000.0);
            else
                gap = uniform(300.0, 3000.0);
            #(gap);
            if (generation[channel] != own)
                return;
            drive(channel, channel == 0 ? !cmp_ref : !cmp_sig, 0.0);
        end
    endtask

    task automatic silence(input int channel, input logic level);
        generation[channel]++;
        drive(channel, level, 0.0);
    endtask

    task automatic stop_waves();
        generation[0]++;
        generation[1]++;
        #300;
    endtask

    // reference on one comparator, the lagging wave on the other
    task automatic launch_waves(input real origin, input real lag, input bit swap, input bit invert,
                                input real sig_period);
        fork
            square(swap, origin, 0.0, REF_PERIOD, 1'b0, generation[swap]);
            square(!swap, origin, REF_PERIOD * lag / 360.0, sig_period, invert, generation[!swap]);
        join_none
    endtask

    // both comparators rest longer than the lockout before the first edge
    task automatic start_waves(input real lag, input bit swap, input bit invert, input real sig_period);
        stop_waves();
        drive(swap, 1'b0, 0.0);
        drive(!swap, invert, 0.0);
        launch_waves($realtime + 400.0 + uniform(0.0, CLOCK_PERIOD), lag, swap, invert, sig_period);
    endtask

    task automatic start_scatter(input int short_share, input int long_share);
        stop_waves();
        fork
            scatter(0, short_share, long_share, generation[0]);
            scatter(1, short_share, long_share, generation[1]);
        join_none
    endtask

    // sequencing

    task automatic pulse_start(input int clocks);
        @(negedge clk) start = 1'b1;
        repeat (clocks) @(negedge clk);
        start = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    int wait_generation = 0;
    bit waited_out = 1'b0;

    task automatic time_out(input int own, input real delay);
        #(delay);
        if (wait_generation == own)
            waited_out = 1'b1;
    endtask

    // Icarus shares a task's automatic variables with the processes it forks, so the timer gets
    // its own values as arguments.
    task automatic wait_finished(input int limit, output bit finished);
        wait_generation++;
        waited_out = 1'b0;
        fork
            time_out(wait_generation, limit * CLOCK_PERIOD);
        join_none
        wait (model_state == FINISHED || waited_out);
        @(negedge clk);
        finished = model_state == FINISHED;
    endtask

    function automatic int window_clocks(input int periods);
        return int'((periods + 3) * CLOCKS_PER_PERIOD) + STALE_CLOCKS + 16;
    endfunction

    function automatic string state_name(input int state);
        case (state)
            IDLE: return "IDLE";
            ARMED: return "ARMED";
            COUNTING: return "COUNTING";
            default: return "FINISHED";
        endcase
    endfunction

    function automatic real half_clock_deg(input int periods);
        return 90.0 / (periods * CLOCKS_PER_PERIOD);
    endfunction

    function automatic real phase_read();
        return 180.0 * phase_count / period_count;
    endfunction

    // a clean measurement, which must end without error, count half clocks and read the expected phase
    task automatic measure(input real lag, input real expected, input int periods, input bit swap,
                           input bit invert, input real tolerance, input bit report);
        bit  finished;
        real half_clocks;
        int  total;
        total = periods == 0 ? 256 : periods;
        window = periods[7:0];
        start_waves(lag, swap, invert, REF_PERIOD);
        #(uniform(2.0, 2.0 + REF_PERIOD));
        pulse_start(3);
        wait_finished(window_clocks(total), finished);
        half_clocks = 2.0 * total * CLOCKS_PER_PERIOD;
        if (report || phase_read() - expected > tolerance || expected - phase_read() > tolerance)
            $display("  %-24s window %3d  phase_count %6d  period_count %6d  phase %8.4f deg  expected %8.4f deg",
                     case_name, total, phase_count, period_count, phase_read(), expected);
        check(finished && done === 1'b1, "done");
        check(error === 1'b0, "error flag");
        check(period_count > half_clocks - 3.0 && period_count < half_clocks + 3.0, "period count");
        check(phase_read() - expected <= tolerance && expected - phase_read() <= tolerance, "phase");
    endtask

    task automatic expect_error(input int limit, input string what);
        bit finished;
        wait_finished(limit, finished);
        check(finished && done === 1'b1, {what, ": done"});
        check(error === 1'b1, {what, ": error flag"});
    endtask

    // reset while the model is in a given state, asserted and released with clk high or low
    task automatic reset_in(input int state, input bit assert_high, input bit release_high, input int clocks);
        int waited;
        waited = 0;
        while (model_state != state && waited < 4 * window_clocks(1)) begin
            @(negedge clk);
            waited++;
        end
        repeat ($urandom_range(2, 0)) @(negedge clk);
        if (assert_high)
            @(posedge clk);
        else
            @(negedge clk);
        #(uniform(0.5, HALF_CLOCK - 0.5));
        check(model_state == state, "state at reset");
        rst_n = 1'b0;
        #0.3;
        reset_values("just after reset");
        repeat (clocks) @(posedge clk);
        if (release_high)
            @(posedge clk);
        else
            @(negedge clk);
        #(uniform(0.5, HALF_CLOCK - 0.5));
        reset_values("before release");
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        count_unknown("after release");
        check(busy === 1'b0 && done === 1'b0, "idle after release");
    endtask

    // cases

    initial begin
        bit          finished;
        int          periods;
        int          pick;
        real         lag;
        real         lead;
        real         delay;
        logic [23:0] held_phase;
        logic [23:0] held_period;
        int          windows [0:18];
        int          seed;
        real         known_lags [0:6];
        logic        stuck_levels [0:3];

        // fixed seed
        $timeformat(-9, 1, " ns", 12);
        seed = 1;
        void'($urandom(seed));
        windows = '{1, 2, 3, 4, 5, 7, 8, 15, 16, 17, 31, 64, 127, 128, 129, 192, 254, 255, 0};
        known_lags = '{0.0, 0.5, 30.0, 60.0, 120.0, 179.5, 180.0};
        stuck_levels = '{1'b0, 1'b1, 1'b0, 1'b1};

        // power-on reset
        begin_case("power-on reset");
        #0.5 rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.5;
        reset_values("before the first clock");
        repeat (5) @(negedge clk);
        reset_values("with the clock running");
        #3.3 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        count_unknown("after release");
        check(busy === 1'b0 && done === 1'b0, "idle after release");
        end_case();
        end_group("power-on reset");

        // known answers, within four half clocks over the window
        jitter = 0.0;
        chatter = 1'b0;
        begin_case("quarter period");
        measure(90.0, 90.0, 8, 1'b0, 1'b0, 4.0 * half_clock_deg(8), 1'b1);
        end_case();
        begin_case("quarter period");
        measure(90.0, 90.0, 192, 1'b0, 1'b0, 4.0 * half_clock_deg(192), 1'b1);
        end_case();
        foreach (known_lags[i]) begin
            begin_case($sformatf("lag %0.1f", known_lags[i]));
            measure(known_lags[i], known_lags[i], 8, 1'b0, 1'b0, 4.0 * half_clock_deg(8), 1'b1);
            end_case();
        end
        // Swapped channels read the same lag, because XOR is symmetric. An inverted signal reads
        // 180 deg less the lag.
        begin_case("lag 60, channels swapped");
        measure(60.0, 60.0, 8, 1'b1, 1'b0, 4.0 * half_clock_deg(8), 1'b1);
        end_case();
        begin_case("lag 60, signal inverted");
        measure(60.0, 120.0, 8, 1'b0, 1'b1, 4.0 * half_clock_deg(8), 1'b1);
        end_case();
        begin_case("lag 30, signal inverted");
        measure(30.0, 150.0, 16, 1'b0, 1'b1, 4.0 * half_clock_deg(16), 1'b1);
        end_case();
        end_group("known answers");

        // window lengths, jittered edges
        foreach (windows[i]) begin
            jitter = uniform(3.0, 6.0);
            lag = uniform(0.0, 180.0);
            begin_case($sformatf("window %0d", windows[i]));
            measure(lag, lag, windows[i], 1'b0, 1'b0, 1.0, 1'b0);
            end_case();
        end
        repeat (8) begin
            jitter = uniform(3.0, 6.0);
            lag = uniform(0.0, 180.0);
            periods = $urandom_range(253, 6);
            begin_case($sformatf("window %0d", periods));
            measure(lag, lag, periods, 1'b0, 1'b0, 1.0, 1'b0);
            end_case();
        end
        end_group("window lengths");

        // random lags, jitter, glitches and arming times
        repeat (40) begin
            jitter = uniform(0.0, 6.0);
            chatter = $urandom_range(1, 0);
            lag = uniform(0.0, 180.0);
            periods = $urandom_range(16, 1);
            pick = $urandom_range(3, 0);
            begin_case($sformatf("lag %0.2f, window %0d", lag, periods));
            measure(lag, pick == 3 ? 180.0 - lag : lag, periods, pick == 2, pick == 3, 2.0, 1'b0);
            end_case();
        end
        end_group("random waves");

        // arming while the comparators chatter
        chatter = 1'b1;
        repeat (20) begin
            jitter = uniform(0.0, 6.0);
            lag = uniform(0.0, 180.0);
            periods = $urandom_range(4, 1);
            window = periods[7:0];
            begin_case($sformatf("chatter, lag %0.2f", lag));
            start_waves(lag, 1'b0, 1'b0, REF_PERIOD);

            // start inside the glitches after a rising edge of cmp_ref, or just before the next edge
            @(posedge cmp_ref);
            if ($urandom_range(1, 0))
                #(uniform(0.0, 240.0));
            else
                #(REF_PERIOD - uniform(0.0, 60.0));
            pulse_start($urandom_range(3, 2));
            wait_finished(window_clocks(periods), finished);
            check(finished && error === 1'b0, "clean finish");
            end_case();
        end
        chatter = 1'b0;
        end_group("arming in chatter");

        // start held, repeated and short
        jitter = 3.0;
        begin_case("start held after done");
        window = 8'd2;
        start_waves(30.0, 1'b0, 1'b0, REF_PERIOD);
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        wait_finished(window_clocks(2), finished);
        check(finished, "done");
        held_phase = phase_count;
        held_period = period_count;
        repeat (3) @(posedge cmp_ref);
        @(negedge clk);
        check(done === 1'b1 && phase_count === held_phase && period_count === held_period, "counts hold");
        start = 1'b0;
        end_case();

        begin_case("start again while counting");
        window = 8'd3;
        pulse_start(3);
        repeat (int'(1.5 * CLOCKS_PER_PERIOD)) @(negedge clk);
        window = 8'd1;
        pulse_start(3);
        wait_finished(window_clocks(3), finished);
        check(finished && error === 1'b0 && period_count > 24'd1500, "second start ignored");
        end_case();

        begin_case("start for one clock");
        window = 8'd1;
        pulse_start(1);
        wait_finished(window_clocks(1), finished);
        check(finished && error === 1'b0, "armed");
        end_case();

        begin_case("start for one clock between edges");
        @(negedge clk) #(HALF_CLOCK - 1.0) start = 1'b1;
        @(posedge clk) #1.0 start = 1'b0;
        wait_finished(window_clocks(1), finished);
        check(finished && error === 1'b0, "armed");
        end_case();
        end_group("start");

        // silent channels
        jitter = 0.0;
        foreach (stuck_levels[i]) begin
            begin_case($sformatf("cmp_%s stuck at %0d while armed", i < 2 ? "ref" : "sig", stuck_levels[i]));
            window = 8'd8;
            start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
            repeat (2) @(posedge cmp_ref);
            #(0.2 * REF_PERIOD);
            if (i < 2)
                silence(0, stuck_levels[i]);
            pulse_start(3);
            if (i >= 2)
                silence(1, stuck_levels[i]);
            expect_error(window_clocks(8), "silence");
            end_case();
        end
        foreach (stuck_levels[i]) begin
            begin_case($sformatf("cmp_%s stuck at %0d while counting", i < 2 ? "ref" : "sig", stuck_levels[i]));
            window = 8'd16;
            start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
            pulse_start(3);
            repeat ($urandom_range(5, 2)) @(posedge cmp_ref);
            #(uniform(0.0, REF_PERIOD));
            silence(i < 2 ? 0 : 1, stuck_levels[i]);
            expect_error(window_clocks(16), "silence");
            check(period_count < 24'd10000, "ended by the silence");
            end_case();
        end
        begin_case("both stuck while counting");
        start_waves(45.0, 1'b0, 1'b0, REF_PERIOD);
        pulse_start(3);
        repeat (3) @(posedge cmp_ref);
        stop_waves();
        expect_error(window_clocks(16), "silence");
        end_case();
        end_group("silent channels");

        // edge balance
        window = 8'd8;
        begin_case("cmp_sig extra pulse");
        start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
        pulse_start(3);
        repeat (3) @(posedge cmp_sig);
        #1000.0 drive(1, 1'b0, 0.0);
        #400.0 drive(1, 1'b1, 0.0);
        expect_error(window_clocks(8), "balance");
        end_case();

        begin_case("cmp_sig pulse lost");
        start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
        pulse_start(3);
        repeat (3) @(posedge cmp_ref);
        silence(1, 1'b0);
        fork
            square(1, $realtime, 1.25 * REF_PERIOD, REF_PERIOD, 1'b0, generation[1]);
        join_none
        expect_error(window_clocks(8), "balance");
        end_case();

        begin_case("cmp_ref extra pulse");
        window = 8'd4;
        start_waves(60.0, 1'b0, 1'b0, REF_PERIOD);
        pulse_start(3);
        repeat (2) @(posedge cmp_ref);
        #(0.7 * REF_PERIOD) drive(0, 1'b1, 0.0);
        #400.0 drive(0, 1'b0, 0.0);
        expect_error(window_clocks(4), "balance");
        end_case();

        window = 8'd8;
        begin_case("cmp_sig 15 or 16 edges");
        start_waves(90.0, 1'b0, 1'b0, 8.0 * REF_PERIOD / 7.75);
        #(uniform(0.0, REF_PERIOD));
        pulse_start(3);
        wait_finished(window_clocks(8), finished);
        check(finished && error === 1'b0, "edge counts one apart");
        end_case();

        begin_case("cmp_sig 13 or 14 edges");
        start_waves(90.0, 1'b0, 1'b0, 8.0 * REF_PERIOD / 6.75);
        #(uniform(0.0, REF_PERIOD));
        pulse_start(3);
        expect_error(window_clocks(8), "balance");
        end_case();
        end_group("edge balance");

        // signal edges in the clock that opens the window, the reference caught by a falling edge
        jitter = 0.0;
        repeat (24) begin
            periods = $urandom_range(2, 1);
            window = periods[7:0];
            pick = $urandom_range(3, 0) != 0;
            lead = uniform(0.2, HALF_CLOCK - 0.2);
            if ($urandom_range(2, 0) != 0)
                delay = lead + uniform(0.2, HALF_CLOCK - 0.2);
            else
                delay = uniform(-2.0, 12.0);
            begin_case($sformatf("cmp_sig %0.2f ns after cmp_ref%s", delay, pick ? ", extra pulse" : ""));
            stop_waves();
            drive(0, 1'b0, 0.0);
            drive(1, 1'b0, 0.0);
            #400.0;
            pulse_start(3);
            @(posedge clk);
            launch_waves($realtime + HALF_CLOCK - lead, 360.0 * delay / REF_PERIOD, 1'b0, 1'b0, REF_PERIOD);
            if (pick) begin
                @(posedge cmp_ref);
                #(0.25 * REF_PERIOD) drive(1, 1'b0, 0.0);
                #400.0 drive(1, 1'b1, 0.0);
            end
            wait_finished(window_clocks(periods), finished);
            check(finished && error === pick, "error flag");
            end_case();
        end
        end_group("edges together");

        // random edges on both channels, ended by a reset when still busy
        repeat (30) begin
            periods = $urandom_range(8, 1);
            window = periods[7:0];
            begin_case($sformatf("random edges, window %0d", periods));
            start_scatter($urandom_range(40, 0), $urandom_range(8, 0));
            pulse_start($urandom_range(3, 1));
            wait_finished(window_clocks(periods), finished);
            if (!finished) begin
                @(negedge clk) #(uniform(0.5, 6.0)) rst_n = 1'b0;
                #(uniform(0.5, 40.0)) rst_n = 1'b1;
            end
            end_case();
        end
        stop_waves();
        end_group("random edges");

        // reset in every state and both clock phases
        jitter = 3.0;
        for (int state = IDLE; state <= FINISHED; state++) begin
            for (int high = 0; high < 2; high++) begin
                begin_case($sformatf("reset in %s, clk %s", state_name(state), high ? "high" : "low"));
                window = 8'd2;
                start_waves(75.0, 1'b0, 1'b0, REF_PERIOD);
                if (state == IDLE) begin
                    @(posedge clk) #(uniform(0.5, 6.0)) rst_n = 1'b0;
                    #(uniform(1.0, 20.0)) rst_n = 1'b1;
                end else begin
                    pulse_start(3);
                end
                reset_in(state, high, high ^ state[0], $urandom_range(12, 0));
                measure(75.0, 75.0, 2, 1'b0, 1'b0, 1.0, 1'b0);
                end_case();
            end
        end

        begin_case("reset between two clock edges");
        window = 8'd2;
        pulse_start(3);
        wait (model_state == COUNTING);
        repeat ($urandom_range(200, 10)) @(negedge clk);
        @(posedge clk) #1.0 rst_n = 1'b0;
        #0.3;
        reset_values("just after reset");
        #3.0 rst_n = 1'b1;
        measure(75.0, 75.0, 2, 1'b0, 1'b0, 1.0, 1'b0);
        end_case();

        begin_case("reset with start held");
        window = 8'd1;
        @(negedge clk) start = 1'b1;
        repeat (10) @(negedge clk);
        #2.1 rst_n = 1'b0;
        #30.0 rst_n = 1'b1;
        wait_finished(window_clocks(1), finished);
        check(finished && error === 1'b0, "armed again after reset");
        start = 1'b0;
        end_case();
        stop_waves();
        end_group("reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // a hung bench is not a result
    initial begin
        #200ms;
        $fatal(1, "phase_acc testbench did not finish");
    end

endmodule
