`timescale 1ns/1ps

module osc_check_reset;

    localparam real CLOCK_PERIOD = 62.5;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        rst_n = 1'b1;
    logic        start = 1'bx;
    logic        osc = 1'bx;
    logic [15:0] lo_bound = 16'hxxxx;
    logic [15:0] hi_bound = 16'hxxxx;

    logic        test, done, pass;
    logic [15:0] count;

    int    unknowns = 0;
    int    samples = 0;
    string phase = "power-up";

    always begin
        #(CLOCK_PERIOD / 2);
        if (!clock_on) clk = 1'bx;
        else clk = (clk === 1'b0) ? 1'b1 : 1'b0;
    end

    // the comparator runs free once it has a known level
    logic osc_running = 1'b0;
    always #(CLOCK_PERIOD * 5.3) if (osc_running) osc = ~osc;

    osc_check dut (
        .clk(clk), .rst_n(rst_n), .start(start), .osc(osc),
        .lo_bound(lo_bound), .hi_bound(hi_bound),
        .test(test), .done(done), .pass(pass), .count(count)
    );

    task automatic sample();
        samples = samples + 1;
        if ($isunknown({test, done, pass, count})) begin
            unknowns = unknowns + 1;
            $display("unknown output in %s at %0.3f us: test %b done %b pass %b count %b",
                     phase, $realtime / 1000.0, test, done, pass, count);
        end
    endtask

    task automatic sample_cycles(input int number);
        repeat (number) begin
            #(CLOCK_PERIOD);
            sample();
        end
    endtask

    initial begin
        // every input unknown, the clock unknown too, then reset asserted
        #7;
        rst_n = 1'b0;
        #1;
        phase = "reset with every input unknown";
        sample();
        clock_on = 1'b0;
        sample_cycles(4);
        clock_on = 1'b1;
        sample_cycles(10);
        start = 1'bz;
        osc = 1'bz;
        sample_cycles(4);

        // released with start low; the comparator and the bounds still unknown
        phase = "after reset, osc and bounds unknown";
        start = 1'b0;
        osc = 1'bx;
        #(CLOCK_PERIOD * 0.3);
        rst_n = 1'b1;
        sample_cycles(100);

        // a measurement on a running comparator, then reset in it with the inputs going unknown
        phase = "measurement";
        osc = 1'b0;
        osc_running = 1'b1;
        lo_bound = 16'd10;
        hi_bound = 16'd1000;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        sample_cycles(150);

        phase = "reset in a measurement, inputs unknown";
        #(CLOCK_PERIOD * 0.4);
        rst_n = 1'b0;
        start = 1'bx;
        lo_bound = 16'hxxxx;
        hi_bound = 16'hxxxx;
        osc_running = 1'b0;
        osc = 1'bx;
        #1;
        sample();
        sample_cycles(10);

        phase = "after the second reset, inputs unknown but start";
        start = 1'b0;
        #(CLOCK_PERIOD * 0.2);
        rst_n = 1'b1;
        sample_cycles(100);

        $display("%0d samples of the outputs", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
