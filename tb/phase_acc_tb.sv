`timescale 1ns / 1fs

module phase_acc_tb;

    localparam real CLOCK_PERIOD = 15.625;
    localparam real REF_PERIOD = 1.0e9 * `CLOCK_RATIO / 64.0e6;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [7:0]  window = 8'd8;
    logic        busy, done, error;
    logic [23:0] phase_count, period_count;

    // comparator models
    real  sig_delay = 0.0;
    real  sig_half = REF_PERIOD / 2.0;
    logic ref_ideal = 1'b0;
    logic sig_ideal = 1'b0;
    logic sig_free = 1'b0;
    logic ref_bounce = 1'b0;
    logic sig_bounce = 1'b0;
    logic sig_extra = 1'b0;
    logic chatter = 1'b0;
    logic free_select = 1'b0;
    logic ref_dead = 1'b0;
    logic sig_dead = 1'b0;
    logic ref_dead_level = 1'b0;
    logic sig_dead_level = 1'b0;
    logic cmp_ref, cmp_sig;

    int failures = 0;
    int unknown_outputs = 0;

    phase_acc dut (
        .clk(clk), .rst_n(rst_n), .start(start), .window(window),
        .cmp_ref(cmp_ref), .cmp_sig(cmp_sig),
        .busy(busy), .done(done), .error(error),
        .phase_count(phase_count), .period_count(period_count)
    );

    initial begin
        #3.1;
        forever #(CLOCK_PERIOD / 2.0) clk = ~clk;
    end

    // every comparator edge lands in the nba region, so a clock edge at the same instant sees both old values
    initial forever #(REF_PERIOD / 2.0) ref_ideal <= ~ref_ideal;

    always @(ref_ideal) sig_ideal <= #(sig_delay) ref_ideal;

    initial forever #(sig_half) sig_free <= ~sig_free;

    always @(ref_ideal) if (chatter) begin
        ref_bounce <= #20 1'b1;
        ref_bounce <= #60 1'b0;
        ref_bounce <= #90 1'b1;
        ref_bounce <= #130 1'b0;
    end

    always @(sig_ideal) if (chatter) begin
        sig_bounce <= #25 1'b1;
        sig_bounce <= #70 1'b0;
        sig_bounce <= #100 1'b1;
        sig_bounce <= #140 1'b0;
    end

    assign cmp_ref = ref_dead ? ref_dead_level : ref_ideal ^ ref_bounce;
    assign cmp_sig = sig_dead ? sig_dead_level
                   : (free_select ? sig_free : sig_ideal ^ sig_bounce) ^ sig_extra;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic count_unknown(input string where);
        logic [50:0] outputs;
        int          bad;
        outputs = {busy, done, error, phase_count, period_count};
        bad = 0;
        for (int i = 0; i < 51; i++)
            if ($isunknown(outputs[i]))
                bad++;
        if (bad != 0)
            $display("FAIL at %t: %0d unknown output bits %s", $realtime, bad, where);
        unknown_outputs += bad;
    endtask

    task automatic set_lag(input real degrees);
        sig_delay = REF_PERIOD * degrees / 360.0;
        repeat (2) @(posedge ref_ideal);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    task automatic wait_done(input int limit, output bit finished);
        int cycles;
        cycles = 0;
        while (!done && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        finished = done;
    endtask

    task automatic measure(input real degrees, input [7:0] periods, input string name);
        bit  finished;
        int  total;
        real expected_period, phase, tolerance;
        total = periods == 8'd0 ? 256 : periods;
        window = periods;
        set_lag(degrees);
        pulse_start();
        check(busy && !done, {name, ": busy after start"});
        wait_done(int'((total + 2) * REF_PERIOD / CLOCK_PERIOD), finished);
        expected_period = total * REF_PERIOD / CLOCK_PERIOD;
        phase = 180.0 * phase_count / period_count;
        tolerance = 360.0 / expected_period + 0.01;
        $display("%-22s lag %7.3f deg  phase_count %6d  period_count %6d  phase %8.4f deg  error %b",
                 name, degrees, phase_count, period_count, phase, error);
        check(finished && !busy, {name, ": done"});
        check(!error, {name, ": error flag"});
        check(period_count >= $rtoi(expected_period) - 1 && period_count <= $rtoi(expected_period) + 2,
              {name, ": period count"});
        check(phase - degrees < tolerance && degrees - phase < tolerance, {name, ": phase"});
    endtask

    task automatic expect_error(input [7:0] periods, input string name);
        bit finished;
        window = periods;
        pulse_start();
        wait_done(int'((periods + 2) * REF_PERIOD / CLOCK_PERIOD), finished);
        $display("%-22s phase_count %6d  period_count %6d  error %b", name, phase_count, period_count, error);
        check(finished && !busy, {name, ": done"});
        check(error, {name, ": error flag"});
    endtask

    initial begin
        logic [23:0] held_phase, held_period;
        bit          finished;

        // reset values
        $timeformat(-9, 1, " ns", 12);
        rst_n = 1'b0;
        #1;
        count_unknown("during reset");
        check(!busy && !done && !error && phase_count == 0 && period_count == 0, "reset values");
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        count_unknown("after reset");
        check(!busy && !done, "idle after reset");

        // lag sweep
        measure(90.0, 8'd8, "lag 90");
        measure(60.0, 8'd8, "lag 60");
        measure(76.0, 8'd8, "lag 76");
        measure(100.0, 8'd8, "lag 100");
        measure(0.0, 8'd8, "lag 0");
        measure(0.5, 8'd8, "lag 0.5");
        measure(179.5, 8'd8, "lag 179.5");
        measure(180.0, 8'd8, "lag 180");
        measure(90.0, 8'd1, "window 1");
        measure(45.0, 8'd3, "window 3");
        measure(120.0, 8'd0, "window 0 (256)");

        // counts hold while start stays high after done
        window = 8'd8;
        set_lag(30.0);
        @(negedge clk) start = 1'b1;
        repeat (5) @(negedge clk);
        check(busy, "level start: busy");
        wait_done(int'(10 * REF_PERIOD / CLOCK_PERIOD), finished);
        check(finished, "level start: done");
        held_phase = phase_count;
        held_period = period_count;
        repeat (3) @(posedge ref_ideal);
        check(done && !busy && phase_count == held_phase && period_count == held_period,
              "level start: counts hold");
        start = 1'b0;

        // chatter within the lockout
        chatter = 1'b1;
        measure(90.0, 8'd8, "chatter lag 90");
        measure(2.0, 8'd8, "chatter lag 2");
        measure(178.0, 8'd8, "chatter lag 178");
        chatter = 1'b0;

        // dead channels
        set_lag(90.0);
        sig_dead = 1'b1;
        sig_dead_level = 1'b0;
        expect_error(8'd8, "sig stuck low");
        check(period_count < 24'd1024, "sig stuck low: timeout");
        sig_dead_level = 1'b1;
        expect_error(8'd8, "sig stuck high");
        check(period_count < 24'd1024, "sig stuck high: timeout");
        sig_dead = 1'b0;
        ref_dead = 1'b1;
        ref_dead_level = 1'b1;
        expect_error(8'd8, "ref stuck high");
        ref_dead = 1'b0;

        // edge counts one apart pass, two apart fail
        free_select = 1'b1;
        sig_half = 8.0 * REF_PERIOD / 15.5;
        repeat (2) @(posedge ref_ideal);
        window = 8'd8;
        pulse_start();
        wait_done(int'(10 * REF_PERIOD / CLOCK_PERIOD), finished);
        $display("%-22s phase_count %6d  period_count %6d  error %b", "sig edges 15 or 16",
                 phase_count, period_count, error);
        check(finished && !error, "edge counts one apart");
        sig_half = 8.0 * REF_PERIOD / 13.5;
        repeat (2) @(posedge ref_ideal);
        expect_error(8'd8, "sig edges 13 or 14");
        free_select = 1'b0;
        sig_half = REF_PERIOD / 2.0;

        set_lag(90.0);
        window = 8'd8;
        pulse_start();
        repeat (3) @(posedge sig_ideal);
        #1000 sig_extra = 1'b1;
        #400 sig_extra = 1'b0;
        wait_done(int'(10 * REF_PERIOD / CLOCK_PERIOD), finished);
        $display("%-22s phase_count %6d  period_count %6d  error %b", "sig extra pulse",
                 phase_count, period_count, error);
        check(finished && error, "extra sig pulse");

        // reset in the middle of a window
        measure(60.0, 8'd8, "before reset");
        pulse_start();
        repeat (3) @(posedge ref_ideal);
        #777.7 rst_n = 1'b0;
        #1;
        check(!busy && !done && !error && phase_count == 0 && period_count == 0, "mid-window reset");
        count_unknown("mid-window reset");
        #500 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        count_unknown("after mid-window reset");
        check(!busy && !done, "idle after mid-window reset");
        measure(85.0, 8'd8, "after reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "phase_acc testbench failed");
        $finish;
    end

endmodule
