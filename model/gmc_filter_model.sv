`timescale 1ns/1ps

// real-number model of gmc_filter; the defaults are the model bench's fit at tt
module gmc_filter_model #(
    // node totals per side
    parameter real CA = 5.605e-12,
    parameter real CB = 1.05e-11,

    // vsd of each cell against vtune, from the tune block: offset + slope vtune + curve vtune^2
    parameter real VSD_IN_OFFSET = 0.004571,
    parameter real VSD_IN_SLOPE = 0.4048,
    parameter real VSD_IN_CURVE = -0.09919,
    parameter real VSD_INT_OFFSET = 0.004426,
    parameter real VSD_INT_SLOPE = 0.3925,
    parameter real VSD_INT_CURVE = -0.09547,
    parameter real VSD_FB_OFFSET = 0.00443,
    parameter real VSD_FB_SLOPE = 0.3923,
    parameter real VSD_FB_CURVE = -0.09612,
    parameter real VSD_DAMP_OFFSET = 0.004455,
    parameter real VSD_DAMP_SLOPE = 0.3912,
    parameter real VSD_DAMP_CURVE = -0.09819,
    parameter real VSD_TEST_OFFSET = 0.01367,
    parameter real VSD_TEST_SLOPE = 0.09795,
    parameter real VSD_TEST_CURVE = -0.01967,
    parameter real VSD_MIN = 0.0,
    parameter real VSD_MAX = 0.30,

    // one cell against vsd: g per half, the lag of its output current, output conductance
    // and compression
    parameter real G1 = 0.0009985,
    parameter real VSD_KNEE = 0.075,
    parameter real LAG_C = 8.556e-13,
    parameter real LAG_KNEE = 0.1902,
    parameter real GO1 = 7.958e-06,
    parameter real GO0 = 3.378e-07,
    parameter real C3 = 0.1532,

    // test mode: comparator and amplitude loop on node b
    parameter real AMP_TARGET = 0.1,
    parameter real AMP_LOOP_GAIN = 1.0,
    parameter real AMP_LOOP_TAU = 5.0e-6,
    parameter real PEAK_DECAY_TAU = 10.0e-6,
    parameter real HYSTERESIS = 10.0e-3,
    parameter real KICK = 1.0e-3,

    // integrated differential output noise, 1 kHz to 2 MHz, at the 1 MHz setting
    parameter real NOISE_VRMS = 321.0e-6,
    parameter bit  NOISE = 1'b0,
    parameter int  SEED = 1,

    parameter real VCM = 0.83,
    parameter real STEP = 1.0e-9
) (
    input  real  inp,
    input  real  inn,
    input  real  vtune,
    input  logic en,
    input  logic test,
    output real  outp,
    output real  outn,
    output logic osc_out
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN = 300.0;
    localparam real STEP_NS = STEP * 1.0e9;

    // states: differential voltages of nodes a and b, and the differential output
    // current of each cell
    real va, vb;
    real i_in, i_int, i_fb, i_damp;

    // test-mode amplitude loop: node b's peak per side, its integral, and the share of the
    // test-mode vsd that the loop takes away
    real peak;
    real held;
    real cut;

    real g_in, g_int, g_fb, g_damp, g_test;
    real tau_in, tau_int, tau_fb, tau_damp;
    real loss_a, loss_b;
    real noise_a, noise_b;
    real noise_density;
    int  seed;

    // tune
    function automatic real vsd_of(input real offset, input real slope, input real curve);
        real v;
        v = offset + slope * vtune + curve * vtune * vtune;
        if (v < VSD_MIN) v = VSD_MIN;
        if (v > VSD_MAX) v = VSD_MAX;
        return v;
    endfunction

    // triode cell; the drain holder's transconductance falls with the triode current, so
    // g bends below the knee
    function automatic real g_of(input real vsd);
        return G1 * vsd * vsd / (vsd + VSD_KNEE);
    endfunction

    // held at two steps at least, where heun's method stays stable
    function automatic real tau_of(input real vsd);
        real g, tau;
        g = g_of(vsd);
        tau = g > 0.0 ? LAG_C * vsd / (vsd + LAG_KNEE) / g : 2.0 * STEP;
        return tau > 2.0 * STEP ? tau : 2.0 * STEP;
    endfunction

    function automatic real go_of(input real vsd);
        return GO1 * vsd + GO0;
    endfunction

    // compressed differential input, odd order only since the halves cancel the even ones,
    // held at its largest value beyond the knee so that it never turns back
    function automatic real drive(input real v);
        real knee;
        knee = C3 > 0.0 ? $sqrt(1.0 / (3.0 * C3)) : 1.0e9;
        if (v > knee) v = knee;
        if (v < -knee) v = -knee;
        return v - C3 * v * v * v;
    endfunction

    // output noise: white current into both nodes, sized so that the integrated output noise
    // of the butterworth biquad, 0.92 of 9 k T F / CB within 1 kHz to 2 MHz, is NOISE_VRMS
    initial begin
        seed = SEED;
        noise_density = NOISE_VRMS * NOISE_VRMS / (0.92 * 9.0 * BOLTZMANN * KELVIN / CB)
                      * 2.0 * 4.0 * BOLTZMANN * KELVIN;
        va = 0.0;
        vb = 0.0;
        i_in = 0.0;
        i_int = 0.0;
        i_fb = 0.0;
        i_damp = 0.0;
        peak = 0.0;
        held = 0.0;
        cut = 0.0;
        noise_a = 0.0;
        noise_b = 0.0;
        osc_out = 1'b0;
    end

    always @(posedge test) if (en) va = va + KICK;

    always begin : integrate
        real vin, damping, sigma, vsd_in, vsd_int, vsd_fb, vsd_damp;
        real ra, rb, r_in, r_int, r_fb, r_damp;
        real sa, sb, s_in, s_int, s_fb, s_damp;
        #(STEP_NS);

        vsd_in = vsd_of(VSD_IN_OFFSET, VSD_IN_SLOPE, VSD_IN_CURVE);
        vsd_int = vsd_of(VSD_INT_OFFSET, VSD_INT_SLOPE, VSD_INT_CURVE);
        vsd_fb = vsd_of(VSD_FB_OFFSET, VSD_FB_SLOPE, VSD_FB_CURVE);
        vsd_damp = vsd_of(VSD_DAMP_OFFSET, VSD_DAMP_SLOPE, VSD_DAMP_CURVE);
        g_in = g_of(vsd_in);
        g_int = g_of(vsd_int);
        g_fb = g_of(vsd_fb);
        g_damp = g_of(vsd_damp);
        tau_in = tau_of(vsd_in);
        tau_int = tau_of(vsd_int);
        tau_fb = tau_of(vsd_fb);
        tau_damp = tau_of(vsd_damp);
        loss_a = go_of(vsd_in) + go_of(vsd_fb) + go_of(vsd_damp);
        loss_b = go_of(vsd_int);
        g_test = g_of(vsd_of(VSD_TEST_OFFSET, VSD_TEST_SLOPE, VSD_TEST_CURVE) * (1.0 - cut));

        if (!en) begin
            va = 0.0;
            vb = 0.0;
            i_in = 0.0;
            i_int = 0.0;
            i_fb = 0.0;
            i_damp = 0.0;
            peak = 0.0;
            held = 0.0;
            cut = 0.0;
        end else begin
            // test mode mutes the input and crosses the damping cell
            vin = test ? 0.0 : inp - inn;
            damping = test ? -g_test : g_damp;

            if (NOISE) begin
                sigma = $sqrt(noise_density * (g_in + g_fb + g_damp) / (2.0 * STEP));
                noise_a = sigma * $dist_normal(seed, 0, 1000) / 1000.0;
                sigma = $sqrt(noise_density * g_int / (2.0 * STEP));
                noise_b = sigma * $dist_normal(seed, 0, 1000) / 1000.0;
            end

            // heun's method on va, vb and the four cell currents
            rates(va, vb, i_in, i_int, i_fb, i_damp, vin, damping, ra, rb, r_in, r_int, r_fb, r_damp);
            rates(va + STEP * ra, vb + STEP * rb, i_in + STEP * r_in, i_int + STEP * r_int,
                  i_fb + STEP * r_fb, i_damp + STEP * r_damp, vin, damping,
                  sa, sb, s_in, s_int, s_fb, s_damp);
            va = va + STEP * (ra + sa) / 2.0;
            vb = vb + STEP * (rb + sb) / 2.0;
            i_in = i_in + STEP * (r_in + s_in) / 2.0;
            i_int = i_int + STEP * (r_int + s_int) / 2.0;
            i_fb = i_fb + STEP * (r_fb + s_fb) / 2.0;
            i_damp = i_damp + STEP * (r_damp + s_damp) / 2.0;

            // amplitude loop: a peak detector on node b takes the test-mode vsd down, in
            // proportion to its error and to the error's integral
            if (test) begin
                if (vb / 2.0 > peak) peak = vb / 2.0;
                else if (-vb / 2.0 > peak) peak = -vb / 2.0;
                else peak = peak * (1.0 - STEP / PEAK_DECAY_TAU);
                held = held + STEP * (peak - AMP_TARGET) / (AMP_TARGET * AMP_LOOP_TAU);
                if (held < 0.0) held = 0.0;
                if (held > 1.0) held = 1.0;
                cut = held + AMP_LOOP_GAIN * (peak - AMP_TARGET) / AMP_TARGET;
                if (cut < 0.0) cut = 0.0;
                if (cut > 1.0) cut = 1.0;
            end else begin
                peak = 0.0;
                held = 0.0;
                cut = 0.0;
            end
        end

        outp = en ? VCM + vb / 2.0 : 0.0;
        outn = en ? VCM - vb / 2.0 : 0.0;

        // comparator on node b, in test mode only
        if (!(en && test)) osc_out = 1'b0;
        else if (vb > HYSTERESIS) osc_out = 1'b1;
        else if (vb < -HYSTERESIS) osc_out = 1'b0;
    end

    // biquad: each cell's current follows g times its input with the cell's lag
    task automatic rates(
        input real a, input real b, input real c_in, input real c_int, input real c_fb, input real c_damp,
        input real vin, input real damping,
        output real ra, output real rb, output real r_in, output real r_int, output real r_fb, output real r_damp
    );
        ra = (c_in - c_fb - c_damp - loss_a * a + noise_a) / CA;
        rb = (c_int - loss_b * b + noise_b) / CB;
        r_in = (g_in * drive(vin) - c_in) / tau_in;
        r_int = (g_int * drive(a) - c_int) / tau_int;
        r_fb = (g_fb * drive(b) - c_fb) / tau_fb;
        r_damp = (damping * drive(a) - c_damp) / tau_damp;
    endtask

endmodule
