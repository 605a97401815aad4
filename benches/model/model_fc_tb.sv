`timescale 1ns/1ps

// fc of the model at +vtune=V: dc gain from a small step, then the -3 dB point by bisection
// on the amplitude of a sine, each read by correlation over whole periods after settling
module model_fc_tb;

    localparam real AMPLITUDE = 10.0e-3;
    localparam real PI = 3.14159265358979;

    real inp, inn, vtune;
    logic en, test, osc_out;
    real outp, outn;

    gmc_filter_model dut (
        .inp(inp), .inn(inn), .vtune(vtune), .en(en), .test(test),
        .outp(outp), .outn(outn), .osc_out(osc_out)
    );

`ifdef MODEL_PARAMETERS
    `include `MODEL_PARAMETERS
`endif

    real dc_gain;

    task automatic settle_dc(output real gain);
        inp = AMPLITUDE / 2.0;
        inn = -AMPLITUDE / 2.0;
        #50000;
        gain = (outp - outn) / AMPLITUDE;
    endtask

    // amplitude of the output at frequency, as a ratio to the input's
    task automatic sine_gain(input real frequency, output real gain);
        real period_ns, t, i_sum, q_sum, v;
        int settle, measured, steps, n;
        period_ns = 1.0e9 / frequency;
        settle = 8;
        measured = 2;
        steps = 200;
        i_sum = 0.0;
        q_sum = 0.0;
        for (n = 0; n < (settle + measured) * steps; n++) begin
            t = n * period_ns / steps;
            inp = AMPLITUDE / 2.0 * $sin(2.0 * PI * t / period_ns);
            inn = -inp;
            #(period_ns / steps);
            if (n >= settle * steps) begin
                v = outp - outn;
                i_sum += v * $sin(2.0 * PI * (t + period_ns / steps) / period_ns);
                q_sum += v * $cos(2.0 * PI * (t + period_ns / steps) / period_ns);
            end
        end
        gain = 2.0 * $sqrt(i_sum * i_sum + q_sum * q_sum) / (measured * steps) / AMPLITUDE;
    endtask

    initial begin
        real low, high, middle, gain;
        int i;
        if (!$value$plusargs("vtune=%f", vtune)) begin
            $display("error: no +vtune");
            $finish(1);
        end
        en = 1'b1;
        test = 1'b0;
        inp = 0.0;
        inn = 0.0;
        #1000;
        settle_dc(dc_gain);
        $display("dc_gain = %.6g", dc_gain);

        // bisection in log frequency between 20 kHz and 5 MHz
        low = 20.0e3;
        high = 5.0e6;
        for (i = 0; i < 11; i++) begin
            middle = $sqrt(low * high);
            sine_gain(middle, gain);
            if (gain > dc_gain / $sqrt(2.0)) low = middle;
            else high = middle;
        end
        $display("fc_hz = %.6g", $sqrt(low * high));
        $finish;
    end

endmodule
