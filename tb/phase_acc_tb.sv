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
    localparam int BLANK = 4;

    // level shifter and transmission gates, chop to the comparators' inputs
    localparam real SWITCH_DELAY = 30.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [7:0]  window = 8'd8;
    logic        cmp_ref = 1'b0;
    logic        cmp_sig = 1'b0;
    logic [1:0]  chop;
    logic        busy, done, error;
    logic [23:0] phase_count, period_count;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    phase_acc dut (
        .clk(clk), .rst_n(rst_n), .start(start), .window(window),
        .cmp_ref(cmp_ref), .cmp_sig(cmp_sig),
        .chop(chop), .busy(busy), .done(done), .error(error),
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
    int         model_length;
    int         model_segment;
    int         model_position;
    int         model_balance;
    bit         model_unbalanced;
    logic [1:0] model_chop;
    logic [1:0] model_target;
    logic [1:0] model_level;
    int         model_since [0:1];
    int         model_quiet [0:1];

    // per chopping state of the last window
    int         state_phase [0:3];
    int         state_period [0:3];
    bit         state_chop_right [0:3];
    int         model_toggles;
    bit         toggle_late;

    // Samples are shifted in at the low end, two bits per rising edge (bit 0 for cmp_ref, bit 1
    // for cmp_sig). A falling-edge sample goes with the rising edge after it, and the logic acts
    // on the samples of one rising edge two rising edges later.
    logic [1:0] fall_taken;
    logic [5:0] fall_seen;
    logic [5:0] rise_seen;
    logic [3:0] start_seen;

    function automatic logic [1:0] gray(input int index);
        case (index)
            0: return 2'b00;
            1: return 2'b01;
            2: return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    // periods in each chopping state, after the shortest-window rule
    function automatic int state_periods(input int periods);
        int quarter;
        quarter = periods == 0 ? 64 : periods / 4;
        return quarter < BLANK + 1 ? BLANK + 1 : quarter;
    endfunction

    function automatic int counted_periods(input int periods);
        return 4 * (state_periods(periods) - BLANK);
    endfunction

    task model_reset();
        model_state = IDLE;
        model_error = 1'b0;
        model_phase = 0;
        model_period = 0;
        model_length = BLANK + 1;
        model_segment = 0;
        model_position = 0;
        model_balance = 0;
        model_unbalanced = 1'b0;
        model_chop = 2'b00;
        model_target = 2'b00;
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
        bit         ref_rise;
        bit         sig_rise;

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

        if (model_state == IDLE || model_state == FINISHED) begin
            if (start_edge) begin
                model_state = ARMED;
                model_error = 1'b0;
                model_phase = 0;
                model_period = 0;
                model_length = state_periods(int'(periods));
                model_unbalanced = 1'b0;
                model_toggles = 0;
                toggle_late = 1'b0;
                for (int index = 0; index < 4; index++) begin
                    state_phase[index] = 0;
                    state_period[index] = 0;
                    state_chop_right[index] = 1'b1;
                end
            end
        end else if (model_state == ARMED && stale) begin
            model_state = FINISHED;
            model_error = 1'b1;
        end else begin
            for (int half = 0; half < 2; half++) begin
                ref_rise = toggled[2 * half] && level_after[2 * half];
                sig_rise = toggled[2 * half + 1] && level_after[2 * half + 1];

                // edges go with the period that a rise in the same half closes
                if (model_state == COUNTING && model_position >= BLANK)
                    model_balance += int'(toggled[2 * half]) - int'(toggled[2 * half + 1]);

                // periods
                if (ref_rise && model_state == ARMED) begin
                    model_state = COUNTING;
                    model_segment = 0;
                    model_position = 0;
                    model_target = gray(0);
                end else if (ref_rise && model_state == COUNTING) begin
                    if (model_position < model_length - 1) begin
                        model_position++;
                        if (model_position == BLANK)
                            model_balance = 0;
                    end else begin
                        if (model_balance > 1 || model_balance < -1)
                            model_unbalanced = 1'b1;
                        if (model_segment == 3) begin
                            model_state = FINISHED;
                            model_error = model_unbalanced;
                        end else begin
                            model_segment++;
                            model_position = 0;
                            model_target = gray(model_segment);
                        end
                    end
                end

                // toggles, one bit each, on the lagging channel's rise
                if (model_state == COUNTING && !stale && model_chop != model_target
                    && (model_chop[1] ? ref_rise : sig_rise)) begin
                    if (model_chop[0] != model_target[0])
                        model_chop[0] = !model_chop[0];
                    else
                        model_chop[1] = !model_chop[1];
                    model_toggles++;
                    if (model_position != 0)
                        toggle_late = 1'b1;
                end

                // counts
                if (model_state == COUNTING && model_position >= BLANK) begin
                    model_period++;
                    model_phase += int'(level_after[2 * half] ^ level_after[2 * half + 1]);
                    state_period[model_segment]++;
                    state_phase[model_segment] += int'(level_after[2 * half] ^ level_after[2 * half + 1]);
                    if (model_chop != gray(model_segment))
                        state_chop_right[model_segment] = 1'b0;
                end
            end

            if (stale) begin
                model_state = FINISHED;
                model_error = 1'b1;
            end
        end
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
    bit busy_before = 1'b0;

    always @(negedge clk) begin
        if (rst_n === 1'b1)
            fall_taken = {cmp_sig, cmp_ref};
        compare();
        busy_before = busy === 1'b1;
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
        logic [52:0] outputs;
        int          bad;
        outputs = {chop, busy, done, error, phase_count, period_count};
        if ($isunknown(outputs)) begin
            bad = 0;
            for (int i = 0; i < 53; i++)
                if ($isunknown(outputs[i]))
                    bad++;
            $display("FAIL at %t: %0d unknown output bits %s", $realtime, bad, where);
            unknown_outputs += bad;
        end
    endtask

    task compare();
        logic [52:0] seen, expected;
        seen = {chop, busy, done, error, phase_count, period_count};
        expected = {model_chop, model_state == ARMED || model_state == COUNTING, model_state == FINISHED,
                    model_error, model_phase[23:0], model_period[23:0]};
        if (reset_seen) begin
            if ($isunknown(seen))
                count_unknown("against the model");
            if (seen !== expected) begin
                case_mismatches++;
                if (case_mismatches == 1)
                    $display("FAIL at %t: %s: chop busy done error phase period %b %b %b %b %0d %0d, model %b %b %b %b %0d %0d",
                             $realtime, case_name, chop, busy, done, error, phase_count, period_count,
                             expected[52:51], expected[50], expected[49], expected[48], expected[47:24],
                             expected[23:0]);
            end
        end
    endtask

    // every toggle moves one bit, and only inside a window
    logic [1:0] chop_before = 2'b00;

    always @(chop) begin
        if (reset_seen && rst_n === 1'b1 && !$isunknown(chop)) begin
            check((chop ^ chop_before) == 2'b01 || (chop ^ chop_before) == 2'b10, "one bit a toggle");
            check(busy_before, "chop held between windows");
        end
        chop_before = chop;
    end

    task automatic reset_values(input string where);
        count_unknown(where);
        check(chop === 2'b00 && busy === 1'b0 && done === 1'b0 && error === 1'b0 && phase_count === '0
              && period_count === '0, {"reset values ", where});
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

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $urandom_range(100000, 0) / 100000.0;
    endfunction

    function automatic real smaller(input real a, input real b);
        return a < b ? a : b;
    endfunction

    // comparator pins

    real jitter = 0.0;
    bit  chatter = 1'b0;

    task automatic drive(input int channel, input logic value, input real delay);
        if (channel == 0)
            cmp_ref <= #(delay) value;
        else
            cmp_sig <= #(delay) value;
    endtask

    // reference wave (0) and signal wave (1) at the couplers' outputs, 1 while positive

    logic [1:0] wave = 2'b00;
    real        last_crossing [0:1] = '{0.0, 0.0};
    real        next_crossing [0:1] = '{0.0, 0.0};
    int         generation [0:1] = '{0, 0};

    // the wave crosses zero at origin + n half periods, rising first unless inverted
    task automatic run_wave(input int which, input real origin, input real period, input bit invert,
                            input int own);
        real crossing;
        int  n;
        n = 0;
        forever begin
            crossing = origin + n * period / 2.0;
            next_crossing[which] = crossing;
            if (crossing > $realtime)
                #(crossing - $realtime);
            if (generation[which] != own)
                return;
            wave[which] = (n % 2 == 0) ^ invert;
            last_crossing[which] = $realtime;
            n++;
        end
    endtask

    // chopper

    // The comparators see the DUT's chop after the level shifter, or 00 while held, or a state the
    // bench forces.
    logic [1:0] chopper = 2'b00;
    logic [1:0] chopper_last = 2'b00;
    bit         chopper_held = 1'b0;
    bit         chopper_forced = 1'b0;

    always @(chop)
        if (!$isunknown(chop) && !chopper_held && !chopper_forced)
            chopper <= #(SWITCH_DELAY) chop;

    // wave that comparator R (0) or S (1) sees
    function automatic int source(input int comparator, input logic [1:0] state);
        return comparator ^ int'(state[1]);
    endfunction

    function automatic logic comparator_input(input int comparator, input logic [1:0] state,
                                              input logic [1:0] waves);
        return waves[source(comparator, state)] ^ state[0];
    endfunction

    // comparators

    // Delays differ by edge and comparator. An offset moves each crossing by the offset over the
    // wave's slope, and the signal wave is asymmetric, so its two slopes differ. The polarity
    // exchange turns the offset's sign, and the channel exchange turns the delays' difference.
    real rise_delay [0:1] = '{10.0, 10.0};
    real fall_delay [0:1] = '{10.0, 10.0};
    real offset_mv [0:1] = '{0.0, 0.0};
    real slope_ns_per_mv [0:1][0:1] = '{'{50.0, 50.0}, '{60.0, 40.0}};

    bit   comparator_on [0:1] = '{1'b0, 1'b0};
    logic heading [0:1] = '{1'b0, 1'b0};
    int   token [0:1] = '{0, 0};
    int   fired [0:1] = '{0, 0};

    task automatic comparators_matched(input real delay);
        for (int k = 0; k < 2; k++) begin
            rise_delay[k] = delay;
            fall_delay[k] = delay;
            offset_mv[k] = 0.0;
        end
    endtask

    task automatic comparators_skewed();
        rise_delay[0] = 130.0;
        fall_delay[0] = 40.0;
        offset_mv[0] = 0.8;
        rise_delay[1] = 110.0;
        fall_delay[1] = 100.0;
        offset_mv[1] = 0.5;
    endtask

    task automatic comparators_random();
        for (int k = 0; k < 2; k++) begin
            rise_delay[k] = uniform(60.0, 140.0);
            fall_delay[k] = uniform(30.0, 110.0);
            offset_mv[k] = uniform(-0.4, 0.4);
        end
    endtask

    // from a wave's crossing (slope index 0 falling, 1 rising) to the output edge it causes
    function automatic real path(input int comparator, input bit inverted, input int which,
                                 input bit wave_rises);
        real shift;
        shift = offset_mv[comparator] * slope_ns_per_mv[which][wave_rises];
        if (wave_rises ^ inverted)
            return rise_delay[comparator] - shift;
        return fall_delay[comparator] + shift;
    endfunction

    // lag that a state reads, the mean of its rising and falling intervals
    function automatic real state_lag(input real lag, input logic [1:0] state);
        int  leading;
        int  lagging;
        real skew;
        leading = state[1];
        lagging = !state[1];
        skew = path(lagging, state[0], 1, 1'b1) - path(leading, state[0], 0, 1'b1)
             + path(lagging, state[0], 1, 1'b0) - path(leading, state[0], 0, 1'b0);
        return lag + 180.0 * skew / REF_PERIOD;
    endfunction

    // glitches after an edge, within the lockout, ending on the new level
    task automatic bounce(input int k, input logic value, input int own);
        repeat ($urandom_range(3, 1)) begin
            #(uniform(10.0, 60.0));
            if (token[k] != own)
                return;
            drive(k, !value, 0.0);
            #(uniform(0.5, 15.0));
            if (fired[k] != own)
                return;
            drive(k, value, 0.0);
        end
    endtask

    // an output change is dropped when the input changes again first
    task automatic settle(input int k, input int own, input logic value, input real delay);
        #(delay);
        if (token[k] != own)
            return;
        fired[k] = own;
        if (!comparator_on[k])
            return;
        drive(k, value, 0.0);
        if (chatter)
            bounce(k, value, own);
    endtask

    task automatic react(input int k, input bit switched);
        logic value;
        real  delay;
        value = comparator_input(k, chopper, wave);
        if (value === heading[k])
            return;
        if (switched)
            delay = value ? rise_delay[k] : fall_delay[k];
        else
            delay = path(k, chopper[0], source(k, chopper), wave[source(k, chopper)]);
        delay += uniform(-jitter, jitter);
        heading[k] = value;
        token[k]++;
        fork
            settle(k, token[k], value, delay < 0.0 ? 0.0 : delay);
        join_none
        #0;
    endtask

    // toggle placement, checked at the comparators' inputs
    bit  edge_checks = 1'b0;
    int  toggles_seen = 0;
    int  toggles_unsafe = 0;
    real toggle_settled = 1.0e9;
    real toggle_margin = 1.0e9;

    task automatic toggle_placement();
        real settled;
        real margin;
        bit  safe;
        settled = smaller($realtime - last_crossing[0], $realtime - last_crossing[1]);
        margin = smaller(next_crossing[0] - $realtime, next_crossing[1] - $realtime);
        safe = wave[0] == wave[1] && token[0] == fired[0] && token[1] == fired[1]
            && cmp_ref === 1'b1 && cmp_sig === 1'b1 && margin > 0.0;
        toggles_seen++;
        toggle_settled = smaller(toggle_settled, settled);
        toggle_margin = smaller(toggle_margin, margin);
        if (!safe) begin
            toggles_unsafe++;
            check(1'b0, $sformatf("toggle %b at %0.1f ns after the last crossing, %0.1f ns before the next",
                                  chopper, settled, margin));
        end
    endtask

    // Icarus evaluates a forked task's arguments only when the child starts, in the frame of the
    // task that forked it, so react yields before it returns and the loop picks up any change
    // made meanwhile.
    always @(wave or chopper) begin
        logic [3:0] seen;
        bit         switched;
        do begin
            seen = {wave, chopper};
            switched = chopper !== chopper_last;
            if (switched && edge_checks && !chopper_forced)
                toggle_placement();
            react(0, switched);
            react(1, switched);
            chopper_last = chopper;
        end while ({wave, chopper} !== seen);
    end

    // back to the DUT's chop, outside the placement checks
    task automatic release_chopper();
        bit checking;
        checking = edge_checks;
        edge_checks = 1'b0;
        chopper_held = 1'b0;
        chopper_forced = 1'b0;
        chopper = chop;
        #1;
        edge_checks = checking;
    endtask

    // the comparators power up at their inputs' levels
    task automatic comparators_on();
        for (int k = 0; k < 2; k++) begin
            comparator_on[k] = 1'b1;
            heading[k] = comparator_input(k, chopper, wave);
            token[k]++;
            fired[k] = token[k];
            drive(k, heading[k], 0.0);
        end
    endtask

    // pin edges, compared where both waves sit on one side

    int  pin_edges [0:1] = '{0, 0};
    bit  balance_sampled = 1'b0;
    int  balance_low = 0;
    int  balance_high = 0;
    int  pins_apart = 0;

    always @(cmp_ref)
        pin_edges[0]++;
    always @(cmp_sig)
        pin_edges[1]++;

    task automatic clear_balance();
        balance_sampled = 1'b0;
        balance_low = 0;
        balance_high = 0;
        pins_apart = 0;
    endtask

    task automatic sample_balance();
        int difference;
        difference = pin_edges[0] - pin_edges[1];
        if (!balance_sampled) begin
            balance_low = difference;
            balance_high = difference;
            balance_sampled = 1'b1;
        end
        if (difference < balance_low)
            balance_low = difference;
        if (difference > balance_high)
            balance_high = difference;
        if (cmp_ref !== cmp_sig)
            pins_apart++;
    endtask

    // Halfway between the signal wave's crossing and the reference wave's next one both waves
    // have one sign and every comparator has settled. Each wave crosses once between two such
    // points, and a clean toggle adds one edge to both pins or none.
    task automatic watch_balance(input real first, input int own);
        int n;
        n = 0;
        forever begin
            if (first + n * REF_PERIOD / 2.0 > $realtime)
                #(first + n * REF_PERIOD / 2.0 - $realtime);
            if (generation[0] != own)
                return;
            if (edge_checks && model_state == COUNTING)
                sample_balance();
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
        comparator_on[channel] = 1'b0;
        drive(channel, level, 0.0);
    endtask

    task automatic stop_waves();
        generation[0]++;
        generation[1]++;
        #300;
    endtask

    // reference wave on the reference coupler unless swapped, the lagging wave on the other
    task automatic launch_waves(input real origin, input real lag, input bit swap, input bit invert,
                                input real sig_period);
        fork
            run_wave(swap, origin, REF_PERIOD, 1'b0, generation[swap]);
            run_wave(!swap, origin + REF_PERIOD * lag / 360.0, sig_period, invert, generation[!swap]);
            watch_balance(origin + REF_PERIOD * (180.0 + lag) / 720.0, generation[0]);
        join_none
        #0;
    endtask

    // both comparators rest longer than the lockout before the first crossing
    task automatic start_waves(input real lag, input bit swap, input bit invert, input real sig_period);
        stop_waves();
        wave[swap] = 1'b0;
        wave[!swap] = invert;
        comparators_on();
        launch_waves($realtime + 600.0 + uniform(0.0, REF_PERIOD), lag, swap, invert, sig_period);
    endtask

    task automatic start_scatter(input int short_share, input int long_share);
        stop_waves();
        comparator_on[0] = 1'b0;
        comparator_on[1] = 1'b0;
        fork
            scatter(0, short_share, long_share, generation[0]);
            scatter(1, short_share, long_share, generation[1]);
        join_none
    endtask

    // a pulse on a pin against its comparator, lasting width
    task automatic extra_pulse(input int channel, input real width);
        logic level;
        level = channel == 0 ? cmp_ref : cmp_sig;
        drive(channel, !level, 0.0);
        drive(channel, level, width);
    endtask

    // one whole pulse of a comparator lost, from its falling edge
    task automatic lose_pulse(input int channel);
        if (channel == 0)
            @(negedge cmp_ref);
        else
            @(negedge cmp_sig);
        #(100.0);
        comparator_on[channel] = 1'b0;
        #(1.2 * REF_PERIOD);
        comparator_on[channel] = 1'b1;
        drive(channel, heading[channel], 0.0);
    endtask

    task automatic wait_counted(input int segment);
        wait (model_state == COUNTING && model_segment == segment && model_position >= BLANK);
    endtask

    task automatic wait_blanked(input int segment);
        wait (model_state == COUNTING && model_segment == segment && model_position == 1);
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

    // A polarity toggle shortens its period by up to half a period, and a channel toggle
    // lengthens one by up to the lag.
    function automatic int window_clocks(input int periods);
        return int'((4 * state_periods(periods) + 4) * CLOCKS_PER_PERIOD) + STALE_CLOCKS + 16;
    endfunction

    function automatic string state_name(input int state);
        case (state)
            IDLE: return "IDLE";
            ARMED: return "ARMED";
            COUNTING: return "COUNTING";
            default: return "FINISHED";
        endcase
    endfunction

    // one half clock in degrees, over the counted periods of a window
    function automatic real half_clock_deg(input int periods);
        return 90.0 / (counted_periods(periods) * CLOCKS_PER_PERIOD);
    endfunction

    function automatic real phase_read();
        return 180.0 * phase_count / period_count;
    endfunction

    function automatic real state_read(input int index);
        return 180.0 * state_phase[index] / state_period[index];
    endfunction

    // A clean measurement must end without error, count the counted periods' half clocks, equal
    // in the four states, and read the expected phase.
    task automatic measure(input real lag, input real expected, input int periods, input bit swap,
                           input bit invert, input real tolerance, input bit report);
        bit  finished;
        real half_clocks;
        int  length;
        length = state_periods(periods);
        window = periods[7:0];
        start_waves(lag, swap, invert, REF_PERIOD);
        #(uniform(2.0, 2.0 + REF_PERIOD));
        clear_balance();
        pulse_start(3);
        wait_finished(window_clocks(periods), finished);
        half_clocks = 2.0 * counted_periods(periods) * CLOCKS_PER_PERIOD;
        if (report || phase_read() - expected > tolerance || expected - phase_read() > tolerance)
            $display("  %-30s window %3d  phase_count %6d  period_count %6d  phase %8.4f deg  expected %8.4f deg",
                     case_name, 4 * length, phase_count, period_count, phase_read(), expected);
        check(finished && done === 1'b1, "done");
        check(error === 1'b0, "error flag");
        check(period_count > half_clocks - 5.0 && period_count < half_clocks + 5.0, "period count");
        check(phase_read() - expected <= tolerance && expected - phase_read() <= tolerance, "phase");

        // chopping states
        for (int index = 0; index < 4; index++) begin
            check(state_chop_right[index], $sformatf("chop %b while counting state %0d", gray(index), index));
            check(state_period[index] > half_clocks / 4.0 - 2.0 && state_period[index] < half_clocks / 4.0 + 2.0,
                  $sformatf("state %0d counts %0d half clocks", index, state_period[index]));
        end
        check(model_toggles >= 3, "three toggles at least");
        if (expected > 5.0 && expected < 175.0)
            check(!toggle_late, "toggles in the first period of their state");
        if (edge_checks)
            check(balance_sampled && balance_low == balance_high && pins_apart == 0,
                  $sformatf("toggles add equal edges (pin balance %0d to %0d, %0d apart)",
                            balance_low, balance_high, pins_apart));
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

    // A toggle that the bench forces at a phase of the waves: a channel exchange while the waves
    // have opposite signs adds two edges to one pin. Returns the change of the pin balance.
    task automatic forced_toggle(input real lag, input real phase, input logic [1:0] from,
                                 input logic [1:0] to, output int moved, output bit apart);
        real origin;
        chopper_forced = 1'b1;
        chopper = from;
        stop_waves();
        wave = 2'b00;
        comparators_on();
        origin = $realtime + 600.0;
        fork
            run_wave(0, origin, REF_PERIOD, 1'b0, generation[0]);
            run_wave(1, origin + REF_PERIOD * lag / 360.0, REF_PERIOD, 1'b0, generation[1]);
        join_none
        #(origin + REF_PERIOD * (1.0 + (180.0 + lag) / 720.0) - $realtime);
        moved = pin_edges[0] - pin_edges[1];
        #(origin + REF_PERIOD * (2.0 + phase / 360.0) - $realtime);
        chopper = to;
        #(origin + REF_PERIOD * (3.5 + (180.0 + lag) / 720.0) - $realtime);
        moved = pin_edges[0] - pin_edges[1] - moved;
        apart = cmp_ref !== cmp_sig;
        stop_waves();
        release_chopper();
    endtask

    // cases

    initial begin
        bit          finished;
        int          periods;
        int          pick;
        int          moved;
        int          hazards;
        int          guarded;
        bit          apart;
        bit          differ;
        bit          near;
        real         lag;
        real         lead;
        real         delay;
        real         phase;
        real         chopped;
        real         tolerance;
        logic [23:0] held_phase;
        logic [23:0] held_period;
        int          windows [0:12];
        int          seed;
        real         known_lags [0:7];
        real         placed_lags [0:4];
        real         crossings [0:4];
        logic        stuck_levels [0:3];
        string       name;

        // fixed seed
        $timeformat(-9, 1, " ns", 12);
        seed = 1;
        void'($urandom(seed));
        windows = '{20, 21, 23, 24, 40, 64, 180, 255, 0, 1, 8, 16, 19};
        known_lags = '{0.0, 0.5, 30.0, 60.0, 90.0, 120.0, 179.5, 180.0};
        placed_lags = '{60.0, 75.0, 90.0, 105.0, 120.0};
        stuck_levels = '{1'b0, 1'b1, 1'b0, 1'b1};

        // power-on reset
        begin_case("power-on reset");
        check(dut.BLANK == BLANK, $sformatf("bench BLANK %0d, logic %0d", BLANK, dut.BLANK));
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

        // known answers with matched comparators, within eight half clocks over the counted periods
        jitter = 0.0;
        chatter = 1'b0;
        comparators_matched(10.0);
        begin_case("quarter period");
        measure(90.0, 90.0, 40, 1'b0, 1'b0, 8.0 * half_clock_deg(40), 1'b1);
        end_case();
        foreach (known_lags[i]) begin
            begin_case($sformatf("lag %0.1f", known_lags[i]));
            measure(known_lags[i], known_lags[i], 40, 1'b0, 1'b0, 8.0 * half_clock_deg(40), 1'b1);
            end_case();
        end
        // Swapped couplers read the same lag, because XOR is symmetric. An inverted signal reads
        // 180 deg less the lag.
        begin_case("lag 60, couplers swapped");
        measure(60.0, 60.0, 40, 1'b1, 1'b0, 8.0 * half_clock_deg(40), 1'b1);
        end_case();
        begin_case("lag 60, signal inverted");
        measure(60.0, 120.0, 40, 1'b0, 1'b1, 8.0 * half_clock_deg(40), 1'b1);
        end_case();
        begin_case("lag 30, signal inverted");
        measure(30.0, 150.0, 64, 1'b0, 1'b1, 8.0 * half_clock_deg(64), 1'b1);
        end_case();
        end_group("known answers");

        // chopping against the comparators' delays and offsets
        comparators_skewed();
        edge_checks = 1'b1;
        $display("  state lags at 90 deg:     00 %8.4f  01 %8.4f  11 %8.4f  10 %8.4f deg",
                 state_lag(90.0, 2'b00), state_lag(90.0, 2'b01), state_lag(90.0, 2'b11), state_lag(90.0, 2'b10));
        begin_case("chopped, window 180");
        tolerance = 8.0 * half_clock_deg(180);
        measure(90.0, 90.0, 180, 1'b0, 1'b0, tolerance, 1'b1);
        $display("  %-30s 00 %8.4f  01 %8.4f  11 %8.4f  10 %8.4f deg, %0d toggles", "each state",
                 state_read(0), state_read(1), state_read(2), state_read(3), model_toggles);
        for (int index = 0; index < 4; index++)
            check(state_read(index) - state_lag(90.0, gray(index)) <= 4.0 * tolerance
                  && state_lag(90.0, gray(index)) - state_read(index) <= 4.0 * tolerance,
                  $sformatf("state %b reads its own lag", gray(index)));
        chopped = phase_read();
        end_case();

        begin_case("chopper held at 00");
        chopper_held = 1'b1;
        chopper = 2'b00;
        measure(90.0, state_lag(90.0, 2'b00), 180, 1'b0, 1'b0, tolerance, 1'b1);
        $display("  %-30s off by %8.4f deg, chopped %8.4f deg", "unchopped",
                 phase_read() - 90.0, chopped - 90.0);
        check(phase_read() - 90.0 > 50.0 * tolerance || 90.0 - phase_read() > 50.0 * tolerance,
              "unchopped reading moved by the delays");
        release_chopper();
        end_case();

        begin_case("chopped, shortest window");
        measure(75.0, 75.0, 20, 1'b0, 1'b0, 8.0 * half_clock_deg(20), 1'b1);
        end_case();
        end_group("chopping");

        // toggles placed by the logic, lags 60 to 120 deg, random comparators and arming phases
        foreach (placed_lags[i]) begin
            jitter = uniform(0.0, 3.0);
            comparators_random();
            periods = $urandom_range(48, 20);
            begin_case($sformatf("toggles at lag %0.1f, window %0d", placed_lags[i], periods));
            measure(placed_lags[i], placed_lags[i], periods, 1'b0, 1'b0,
                    8.0 * half_clock_deg(periods) + 0.1, 1'b0);
            end_case();
        end
        repeat (7) begin
            jitter = uniform(0.0, 3.0);
            comparators_random();
            lag = uniform(60.0, 120.0);
            periods = $urandom_range(48, 20);
            begin_case($sformatf("toggles at lag %0.2f, window %0d", lag, periods));
            measure(lag, lag, periods, 1'b0, 1'b0, 8.0 * half_clock_deg(periods) + 0.1, 1'b0);
            end_case();
        end
        $display("  %0d toggles, %0d unsafe, at least %0.1f ns after a crossing and %0.1f ns before the next",
                 toggles_seen, toggles_unsafe, toggle_settled, toggle_margin);
        edge_checks = 1'b0;

        // Toggles forced by the bench at each phase of the waves. A phase up to 12 deg before or
        // 14 deg after a crossing is not judged, because a comparator's output is still on its way.
        jitter = 0.0;
        comparators_skewed();
        for (int which = 0; which < 2; which++) begin
            lag = which == 0 ? 60.0 : 120.0;
            crossings[0] = 0.0;
            crossings[1] = lag;
            crossings[2] = 180.0;
            crossings[3] = 180.0 + lag;
            crossings[4] = 360.0;
            for (int kind = 0; kind < 2; kind++) begin
                name = kind == 0 ? "channel" : "polarity";
                begin_case($sformatf("forced %s exchange, lag %0.1f", name, lag));
                hazards = 0;
                guarded = 0;
                for (int step = 0; step < 24; step++) begin
                    phase = 7.5 + 15.0 * step;
                    forced_toggle(lag, phase, 2'b00, kind == 0 ? 2'b10 : 2'b01, moved, apart);
                    near = 1'b0;
                    foreach (crossings[c])
                        if (phase > crossings[c] - 12.0 && phase < crossings[c] + 14.0)
                            near = 1'b1;
                    differ = (phase > 0.0 && phase < lag) || (phase > 180.0 && phase < 180.0 + lag);
                    if (moved != 0)
                        hazards++;
                    if (near)
                        guarded++;
                    else if (kind == 0 && differ)
                        check(moved == 2 || moved == -2, $sformatf("two edges at %0.1f deg", phase));
                    else
                        check(moved == 0 && !apart, $sformatf("no edges at %0.1f deg", phase));
                end
                $display("  %-40s unequal edges at %2d of 24 phases, %0d next to a crossing",
                         case_name, hazards, guarded);
                end_case();
            end
        end
        end_group("toggle placement");

        // window lengths, jittered edges
        comparators_skewed();
        foreach (windows[i]) begin
            jitter = uniform(3.0, 6.0);
            lag = uniform(20.0, 160.0);
            begin_case($sformatf("window %0d", windows[i]));
            measure(lag, lag, windows[i], 1'b0, 1'b0, 1.0, 1'b0);
            end_case();
        end
        repeat (3) begin
            jitter = uniform(3.0, 6.0);
            lag = uniform(20.0, 160.0);
            periods = $urandom_range(100, 20);
            begin_case($sformatf("window %0d", periods));
            measure(lag, lag, periods, 1'b0, 1'b0, 1.0, 1'b0);
            end_case();
        end
        end_group("window lengths");

        // random lags, comparators, jitter, glitches and arming times
        repeat (24) begin
            jitter = uniform(0.0, 6.0);
            chatter = $urandom_range(1, 0);
            comparators_random();
            lag = uniform(10.0, 170.0);
            periods = $urandom_range(40, 1);
            pick = $urandom_range(3, 0);
            begin_case($sformatf("lag %0.2f, window %0d", lag, periods));
            measure(lag, pick == 3 ? 180.0 - lag : lag, periods, pick == 2, pick == 3, 2.0, 1'b0);
            end_case();
        end
        end_group("random waves");

        // arming while the comparators chatter
        chatter = 1'b1;
        repeat (10) begin
            jitter = uniform(0.0, 6.0);
            lag = uniform(0.0, 180.0);
            window = 8'd20;
            begin_case($sformatf("chatter, lag %0.2f", lag));
            start_waves(lag, 1'b0, 1'b0, REF_PERIOD);

            // start inside the glitches after a rising edge of cmp_ref, or just before the next edge
            @(posedge cmp_ref);
            if ($urandom_range(1, 0))
                #(uniform(0.0, 240.0));
            else
                #(REF_PERIOD - uniform(0.0, 60.0));
            pulse_start($urandom_range(3, 2));
            wait_finished(window_clocks(20), finished);
            check(finished && error === 1'b0, "clean finish");
            end_case();
        end
        chatter = 1'b0;
        end_group("arming in chatter");

        // start held, repeated and short
        jitter = 3.0;
        begin_case("start held after done");
        window = 8'd20;
        start_waves(30.0, 1'b0, 1'b0, REF_PERIOD);
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        wait_finished(window_clocks(20), finished);
        check(finished, "done");
        held_phase = phase_count;
        held_period = period_count;
        repeat (3) @(posedge cmp_ref);
        @(negedge clk);
        check(done === 1'b1 && phase_count === held_phase && period_count === held_period, "counts hold");
        start = 1'b0;
        end_case();

        begin_case("start again while counting");
        window = 8'd24;
        pulse_start(3);
        repeat (int'(6.5 * CLOCKS_PER_PERIOD)) @(negedge clk);
        window = 8'd20;
        pulse_start(3);
        wait_finished(window_clocks(24), finished);
        check(finished && error === 1'b0 && period_count > 24'd4000, "second start ignored");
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
            window = 8'd20;
            start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
            repeat (2) @(posedge cmp_ref);
            #(0.2 * REF_PERIOD);
            if (i < 2)
                silence(0, stuck_levels[i]);
            pulse_start(3);
            if (i >= 2)
                silence(1, stuck_levels[i]);
            expect_error(window_clocks(20), "silence");
            end_case();
        end
        for (int index = 0; index < 4; index++) begin
            begin_case($sformatf("cmp_%s stuck at %0d in state %b", index % 2 == 0 ? "ref" : "sig",
                                 index / 2, gray(index)));
            window = 8'd40;
            start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
            pulse_start(3);
            if (index % 2 == 0)
                wait_blanked(index);
            else
                wait_counted(index);
            #(uniform(0.0, REF_PERIOD));
            silence(index % 2, index / 2);
            expect_error(window_clocks(40), "silence");
            check(model_segment == index, "ended in the same state");
            end_case();
        end
        for (int which = 0; which < 2; which++) begin
            name = which == 0 ? "reference" : "signal";
            begin_case($sformatf("%s wave stops in state %b", name, gray(which + 1)));
            window = 8'd40;
            start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
            pulse_start(3);
            wait_counted(which + 1);
            #(uniform(0.0, REF_PERIOD));
            generation[which]++;
            expect_error(window_clocks(40), "silence");
            end_case();
        end
        begin_case("both stuck while counting");
        window = 8'd40;
        start_waves(45.0, 1'b0, 1'b0, REF_PERIOD);
        pulse_start(3);
        repeat (3) @(posedge cmp_ref);
        stop_waves();
        expect_error(window_clocks(40), "silence");
        end_case();
        end_group("silent channels");

        // edge balance, over each state's counted periods only
        comparators_matched(10.0);
        window = 8'd40;
        for (int index = 0; index < 6; index++) begin
            case (index)
                0: begin_case("cmp_sig extra pulse, counted");
                1: begin_case("cmp_ref extra pulse, counted");
                2: begin_case("cmp_sig pulse lost, counted");
                3: begin_case("cmp_ref pulse lost, counted");
                4: begin_case("cmp_sig extra pulse, blanked");
                default: begin_case("cmp_sig pulse lost, blanked");
            endcase
            start_waves(90.0, 1'b0, 1'b0, REF_PERIOD);
            pulse_start(3);
            if (index < 4)
                wait_counted(index);
            else
                wait_blanked(index - 3);
            #(0.3 * REF_PERIOD);
            if (index == 0 || index == 1 || index == 4)
                extra_pulse(index % 2 == 0, 400.0);
            else
                lose_pulse(index == 3 ? 0 : 1);
            if (index < 4) begin
                expect_error(window_clocks(40), "balance");
            end else begin
                wait_finished(window_clocks(40), finished);
                check(finished && error === 1'b0, "blanked edges ignored");
            end
            end_case();
        end

        begin_case("cmp_sig 11 or 12 edges a state");
        start_waves(90.0, 1'b0, 1'b0, 6.0 * REF_PERIOD / 5.75);
        #(uniform(0.0, REF_PERIOD));
        pulse_start(3);
        wait_finished(window_clocks(40), finished);
        check(finished && error === 1'b0, "edge counts one apart");
        end_case();

        begin_case("cmp_sig 9 or 10 edges a state");
        start_waves(90.0, 1'b0, 1'b0, 6.0 * REF_PERIOD / 4.75);
        #(uniform(0.0, REF_PERIOD));
        pulse_start(3);
        expect_error(window_clocks(40), "balance");
        end_case();
        end_group("edge balance");

        // signal edges in the clock of a reference rise, the reference caught by a falling edge
        comparators_matched(0.0);
        jitter = 0.0;
        repeat (12) begin
            pick = $urandom_range(2, 0) == 0;
            lead = uniform(0.2, HALF_CLOCK - 0.2);
            if ($urandom_range(2, 0) != 0)
                delay = lead + uniform(0.2, HALF_CLOCK - 0.2);
            else
                delay = uniform(-2.0, 12.0);
            window = 8'd20;
            begin_case($sformatf("cmp_sig %0.2f ns after cmp_ref%s", delay, pick ? ", extra pulse" : ""));
            stop_waves();
            wave = 2'b00;
            comparators_on();
            #400.0;
            pulse_start(3);
            @(posedge clk);
            launch_waves($realtime + HALF_CLOCK - lead, 360.0 * delay / REF_PERIOD, 1'b0, 1'b0, REF_PERIOD);
            if (pick) begin
                wait_counted($urandom_range(3, 0));
                #(0.25 * REF_PERIOD);
                extra_pulse(1, 400.0);
            end
            wait_finished(window_clocks(20), finished);
            check(finished && error === pick, "error flag");
            end_case();
        end
        end_group("edges together");

        // random edges on both channels, ended by a reset when still busy
        repeat (20) begin
            periods = $urandom_range(24, 1);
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
        comparators_skewed();
        for (int state = IDLE; state <= FINISHED; state++) begin
            for (int high = 0; high < 2; high++) begin
                begin_case($sformatf("reset in %s, clk %s", state_name(state), high ? "high" : "low"));
                window = 8'd20;
                start_waves(75.0, 1'b0, 1'b0, REF_PERIOD);
                if (state == IDLE) begin
                    @(posedge clk) #(uniform(0.5, 6.0)) rst_n = 1'b0;
                    #(uniform(1.0, 20.0)) rst_n = 1'b1;
                end else begin
                    pulse_start(3);
                end
                reset_in(state, high, high ^ state[0], $urandom_range(12, 0));
                measure(75.0, 75.0, 20, 1'b0, 1'b0, 1.0, 1'b0);
                end_case();
            end
        end

        for (int index = 1; index < 4; index++) begin
            begin_case($sformatf("reset with chop %b", gray(index)));
            window = 8'd20;
            start_waves(75.0, 1'b0, 1'b0, REF_PERIOD);
            pulse_start(3);
            wait_counted(index);
            #(uniform(0.0, REF_PERIOD));
            check(chop === gray(index), "chop before reset");
            rst_n = 1'b0;
            #0.3;
            reset_values("just after reset");
            #(uniform(1.0, 40.0)) rst_n = 1'b1;
            measure(75.0, 75.0, 20, 1'b0, 1'b0, 1.0, 1'b0);
            end_case();
        end

        begin_case("reset between two clock edges");
        window = 8'd20;
        pulse_start(3);
        wait (model_state == COUNTING);
        repeat ($urandom_range(200, 10)) @(negedge clk);
        @(posedge clk) #1.0 rst_n = 1'b0;
        #0.3;
        reset_values("just after reset");
        #3.0 rst_n = 1'b1;
        measure(75.0, 75.0, 20, 1'b0, 1'b0, 1.0, 1'b0);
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
        #400ms;
        $fatal(1, "phase_acc testbench did not finish");
    end

endmodule
