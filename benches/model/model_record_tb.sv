`timescale 1ns/1ps

// a sine of +amplitude (V peak to peak, differential, 0 for none) at +frequency into the model at
// +vtune; writes time and the differential output over the last +periods to +out, 512 samples a period
module model_record_tb;

    localparam real PI = 3.14159265358979;
    localparam int STEPS = 512;

    real inp, inn, vtune, amplitude, frequency;
    int periods;
    string out;
    logic en, test, osc_out;
    real outp, outn;

    gmc_filter_model dut (
        .inp(inp), .inn(inn), .vtune(vtune), .en(en), .test(test),
        .outp(outp), .outn(outn), .osc_out(osc_out)
    );

`ifdef MODEL_PARAMETERS
    `include `MODEL_PARAMETERS
`endif

    initial begin
        real period_ns, t;
        int n, file, settle;
        if (!($value$plusargs("vtune=%f", vtune) && $value$plusargs("amplitude=%f", amplitude)
              && $value$plusargs("frequency=%f", frequency) && $value$plusargs("periods=%d", periods)
              && $value$plusargs("out=%s", out))) begin
            $display("error: needs +vtune, +amplitude, +frequency, +periods and +out");
            $finish(1);
        end
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("error: can't write %s", out);
            $finish(1);
        end
        en = 1'b1;
        test = 1'b0;
        period_ns = 1.0e9 / frequency;
        settle = 4;
        for (n = 0; n < (settle + periods) * STEPS; n++) begin
            t = n * period_ns / STEPS;
            inp = amplitude / 4.0 * $sin(2.0 * PI * t / period_ns);
            inn = -inp;
            #(period_ns / STEPS);
            if (n >= settle * STEPS - 2) $fdisplay(file, "%.9e %.9e", (t + period_ns / STEPS) * 1.0e-9, outp - outn);
        end
        $fclose(file);
        $finish;
    end

endmodule
