`timescale 1ns/1ps

// the model with its noise on and no input at +vtune; writes the differential output every
// +sample ns for +length ns to +out
module model_noise_tb;

    real inp, inn, vtune, sample_ns, length_ns;
    string out;
    logic en, test, osc_out;
    real outp, outn;

    gmc_filter_model #(.NOISE(1'b1)) dut (
        .inp(inp), .inn(inn), .vtune(vtune), .en(en), .test(test),
        .outp(outp), .outn(outn), .osc_out(osc_out)
    );

    initial begin
        int file;
        real t;
        if (!($value$plusargs("vtune=%f", vtune) && $value$plusargs("sample=%f", sample_ns)
              && $value$plusargs("length=%f", length_ns) && $value$plusargs("out=%s", out))) begin
            $display("error: needs +vtune, +sample, +length and +out");
            $finish(1);
        end
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("error: can't write %s", out);
            $finish(1);
        end
        en = 1'b1;
        test = 1'b0;
        inp = 0.0;
        inn = 0.0;
        #20000;
        for (t = 0.0; t < length_ns; t += sample_ns) begin
            #(sample_ns);
            $fdisplay(file, "%.9e", outp - outn);
        end
        $fclose(file);
        $finish;
    end

endmodule
