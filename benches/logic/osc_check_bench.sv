`timescale 1ns/1ps

module osc_check_bench;

    localparam real CLOCK_PERIOD = 62.5;
    localparam int  LIMIT        = 65535;
    localparam int  SKIPPED      = 8;
    localparam int  COUNTED      = 32;
    // the count may differ from the edge times by a clock at each end
    localparam int  COUNT_TOLERANCE = 2;
    localparam real INPUT_COMMON_MODE = 0.83;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] lo_bound = 16'd0;
    logic [15:0] hi_bound = 16'd0;
    logic        en = 1'b0;
    real         vtune = 0.137;
    real         inp = INPUT_COMMON_MODE;
    real         inn = INPUT_COMMON_MODE;

    logic        test, done, pass, osc;
    logic [15:0] count;
    real         outp, outn;

    int    failures = 0;
    string case_name = "start-up";

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    gmc_filter_model filter (
        .inp(inp), .inn(inn), .vtune(vtune), .en(en), .test(test),
        .outp(outp), .outn(outn), .osc_out(osc)
    );

    osc_check dut (
        .clk(clk), .rst_n(rst_n), .start(start), .osc(osc),
        .lo_bound(lo_bound), .hi_bound(hi_bound),
        .test(test), .done(done), .pass(pass), .count(count)
    );

    // times of the last 4096 rising edges of osc_out
    real rise_time [0:4095];
    int  rises_total = 0;
    int  first_rise = 0;

    always @(posedge osc) begin
        rise_time[rises_total % 4096] = $realtime;
        rises_total = rises_total + 1;
    end

    function automatic real rise_at(input int index);
        return rise_time[index % 4096];
    endfunction

    // rising edges that the measurement since the last start can see
    function automatic int rises();
        return rises_total - first_rise;
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
        end
    endtask

    // inputs change on the falling edge, and outputs are sampled there
    task automatic cycles(input int number);
        repeat (number) @(negedge clk);
    endtask

    // the synchroniser shows the controller an edge up to three cycles before the edge that takes start
    task automatic pulse_start();
        real taken;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        taken = $realtime - CLOCK_PERIOD / 2;
        first_rise = rises_total;
        while (first_rise > 0 && rises_total - first_rise < 4095 && rise_at(first_rise - 1) > taken - 3 * CLOCK_PERIOD)
            first_rise = first_rise - 1;
    endtask

    task automatic wait_rises(input int number);
        while (rises() < number) @(negedge clk);
    endtask

    // waits for done, checking that test stays high until it; returns the clock edges since start
    task automatic wait_done(input int most, output int edges);
        edges = 0;
        while (!done && edges <= most) begin
            check(test === 1'b1, "test low before done");
            @(negedge clk);
            edges = edges + 1;
        end
        check(done === 1'b1, $sformatf("no done within %0d cycles", most));
        check(test === 1'b0, "test still high with done");
    endtask

    // counted clock cycles over the last 32 periods, from the edge times
    function automatic int expected_count();
        if (rises() < COUNTED + 1) return -1;
        return $rtoi((rise_at(rises_total - 1) - rise_at(rises_total - 1 - COUNTED)) / CLOCK_PERIOD + 0.5);
    endfunction

    function automatic bit near(input int value, input int expected);
        return expected > 0 && value - expected <= COUNT_TOLERANCE && expected - value <= COUNT_TOLERANCE;
    endfunction

    // clock cycles since an edge time
    function automatic int cycles_since(input real time_ns);
        return $rtoi(($realtime - time_ns) / CLOCK_PERIOD);
    endfunction

    function automatic int percent_of(input int value, input int percent);
        return (value * percent + 50) / 100;
    endfunction

    // one measurement of an oscillating filter; returns the count
    task automatic measure(input int lo, input int hi, input int expect_pass, output int result);
        int edges;
        int expected;
        int counted;
        lo_bound = lo[15:0];
        hi_bound = hi[15:0];
        pulse_start();
        check(test === 1'b1 && done === 1'b0 && pass === 1'b0 && count === 16'd0, "outputs after start");
        // 41 periods of 4 us at the lowest setting take 2624 cycles, and the start-up transient adds to them
        wait_done(8000, edges);
        expected = expected_count();
        counted = int'(count);
        result = counted;
        check(rises() >= SKIPPED + COUNTED + 1, $sformatf("done after %0d rising edges, %0d are needed", rises(), SKIPPED + COUNTED + 1));
        check(near(counted, expected), $sformatf("count %0d against %0d from the edge times", counted, expected));
        check(pass === (counted >= lo && counted <= hi), $sformatf("pass %b with count %0d in [%0d, %0d]", pass, counted, lo, hi));
        if (expect_pass >= 0) check(pass === expect_pass[0], $sformatf("pass %b, %0d expected", pass, expect_pass));
    endtask

    // the result must stay as it is until the next start, whatever the bounds do
    task automatic hold_result(input int number);
        logic        held_pass;
        logic [15:0] held_count;
        held_pass = pass;
        held_count = count;
        lo_bound = ~lo_bound;
        hi_bound = ~hi_bound;
        repeat (number) begin
            @(negedge clk);
            check(done === 1'b1 && test === 1'b0 && pass === held_pass && count === held_count, "result not held");
        end
    endtask

    task automatic reset_now();
        rst_n = 1'b0;
        #1;
        check(test === 1'b0 && done === 1'b0 && pass === 1'b0 && count === 16'd0, "outputs not cleared by reset");
        cycles(3);
        rst_n = 1'b1;
        cycles(200);
        check(test === 1'b0 && done === 1'b0 && count === 16'd0, "controller left idle after reset");
    endtask

    task automatic setting(input string name, input real volts, inout int previous);
        int found, probe, hold_count;
        case_name = $sformatf("%s, vtune = %0.3f V, wide bounds", name, volts);
        vtune = volts;
        measure(1, LIMIT - 1, 1, found);
        $display("%s: count %0d, %0.1f kHz", name, found, COUNTED * 1e6 / (found * CLOCK_PERIOD));
        if (previous > 0) check(found < previous, $sformatf("count %0d not below %0d of the lower setting", found, previous));
        previous = found;

        case_name = $sformatf("%s, bounds 5%% around the count", name);
        measure(percent_of(found, 95), percent_of(found, 105), 1, probe);
        hold_count = probe;
        case_name = $sformatf("%s, result held", name);
        hold_result(500);

        case_name = $sformatf("%s, bounds above the count", name);
        measure(percent_of(found, 110), percent_of(found, 130), 0, probe);
        case_name = $sformatf("%s, result held", name);
        hold_result(500);

        case_name = $sformatf("%s, bounds below the count", name);
        measure(percent_of(found, 70), percent_of(found, 90), 0, probe);

        case_name = $sformatf("%s, bounds on the count", name);
        measure(hold_count, hold_count, -1, probe);
    endtask

    int previous = 0;
    int edges, result;

    initial begin
        cycles(5);
        rst_n = 1'b1;
        en = 1'b1;
        cycles(20);
        check(test === 1'b0 && done === 1'b0 && pass === 1'b0 && count === 16'd0, "outputs after reset");

        // oscillation inside and outside the bounds
        setting("250 kHz", 0.087, previous);
        setting("500 kHz", 0.137, previous);
        setting("1 MHz", 0.223, previous);

        // a start in the middle restarts the count
        vtune = 0.137;
        case_name = "start during SKIP";
        lo_bound = 16'd1;
        hi_bound = 16'(LIMIT - 1);
        pulse_start();
        wait_rises(3);
        pulse_start();
        wait_done(8000, edges);
        check(rises() >= SKIPPED + COUNTED + 1, $sformatf("done %0d rising edges after the restart", rises()));
        check(near(int'(count), expected_count()), $sformatf("count %0d against %0d from the edge times", count, expected_count()));

        case_name = "start during MEASURE";
        pulse_start();
        wait_rises(25);
        check(done === 1'b0 && test === 1'b1, "measurement over too soon");
        pulse_start();
        check(done === 1'b0 && test === 1'b1 && count === 16'd0, "outputs after the restart");
        wait_done(8000, edges);
        check(rises() >= SKIPPED + COUNTED + 1, $sformatf("done %0d rising edges after the restart", rises()));
        check(near(int'(count), expected_count()), $sformatf("count %0d against %0d from the edge times", count, expected_count()));

        // reset in every state, each followed by a whole measurement
        case_name = "reset in IDLE with a result";
        check(done === 1'b1, "no result to clear");
        reset_now();
        measure(1, LIMIT - 1, 1, result);

        case_name = "reset in SKIP";
        pulse_start();
        wait_rises(3);
        check(test === 1'b1 && done === 1'b0, "not measuring");
        reset_now();
        measure(1, LIMIT - 1, 1, result);

        case_name = "reset in MEASURE";
        pulse_start();
        wait_rises(25);
        check(test === 1'b1 && done === 1'b0, "not measuring");
        reset_now();
        measure(1, LIMIT - 1, 1, result);

        // dead oscillator; the window takes every count, so only the give-up can fail it
        lo_bound = 16'd0;
        hi_bound = 16'(LIMIT);

        case_name = "filter disabled";
        en = 1'b0;
        cycles(20);
        pulse_start();
        wait_done(LIMIT + 10, edges);
        check(edges >= LIMIT && edges <= LIMIT + 1, $sformatf("gave up %0d cycles after start", edges));
        check(pass === 1'b0 && int'(count) == LIMIT, $sformatf("pass %b, count %0d", pass, count));
        check(rises() == 0, $sformatf("%0d rising edges of a disabled filter", rises()));
        case_name = "filter disabled, result held";
        hold_result(500);

        case_name = "oscillator stops in SKIP";
        en = 1'b1;
        cycles(20);
        pulse_start();
        wait_rises(4);
        en = 1'b0;
        wait_done(LIMIT + 8000, edges);
        // the synchroniser delays the last edge by up to three cycles
        check(cycles_since(rise_at(rises_total - 1)) <= LIMIT + 4,
              $sformatf("gave up %0d cycles after the last edge", cycles_since(rise_at(rises_total - 1))));
        check(pass === 1'b0 && int'(count) == LIMIT, $sformatf("pass %b, count %0d", pass, count));

        case_name = "oscillator stops in MEASURE";
        en = 1'b1;
        cycles(20);
        pulse_start();
        wait_rises(20);
        en = 1'b0;
        wait_done(LIMIT + 8000, edges);
        check(cycles_since(rise_at(first_rise + SKIPPED)) <= LIMIT + 4,
              $sformatf("gave up %0d cycles after the ninth edge", cycles_since(rise_at(first_rise + SKIPPED))));
        check(pass === 1'b0 && int'(count) == LIMIT, $sformatf("pass %b, count %0d", pass, count));
        case_name = "oscillator stops in MEASURE, result held";
        hold_result(500);

        case_name = "next start after a give-up";
        en = 1'b1;
        vtune = 0.223;
        cycles(20);
        measure(1, LIMIT - 1, 1, result);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
