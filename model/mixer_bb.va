// Mixer baseband equivalent

`include "constants.vams"
`include "disciplines.vams"

module mixer_bb(xi, xq, bbip, bbin, bbqp, bbqn);
    inout xi, xq, bbip, bbin, bbqp, bbqn;
    electrical xi, xq, bbip, bbin, bbqp, bbqn;

    // Each noise node carries a switch noise current as its voltage across 1 S, so that the RF
    // and baseband sides share one sample and stay correlated.
    electrical noise_re, noise_im;

    parameter real k = 0.9 from [0:1];
    parameter real phi = 0;
    parameter real rsw = 20 from (0:inf);
    parameter real rs = 100 from [0:inf);
    parameter real crf = 0 from [0:inf);
    parameter real flo = 1e9 from [0:inf);
    parameter real s3 = 0;
    parameter real s3q = 0;

    real kc_re, kc_im, gsh;
    real x_re, x_im, vb_re, vb_im;
    real lin_re, lin_im, level, limit;
    real env_re, env_im, cap_re, cap_im, bb_re, bb_im;

    analog begin
        kc_re = k * cos(phi);
        kc_im = k * sin(phi);
        gsh = (1 - k * k) / (2 * (rs + rsw));

        x_re = V(xi);
        x_im = V(xq);
        vb_re = V(bbip, bbin);
        vb_im = V(bbqp, bbqn);

        // make the switch noise
        I(noise_re) <+ V(noise_re);
        I(noise_re) <+ white_noise(4 * `P_K * $temperature / rsw, "switch_re");
        I(noise_im) <+ V(noise_im);
        I(noise_im) <+ white_noise(4 * `P_K * $temperature / rsw, "switch_im");

        // draw the envelope current
        lin_re = (x_re - (kc_re * vb_re - kc_im * vb_im)) / rsw;
        lin_im = (x_im - (kc_re * vb_im + kc_im * vb_re)) / rsw;

        // compress the switches with the RF level; the change is held to a quarter of the current so
        // that a large drive cannot reverse it
        level = x_re * x_re + x_im * x_im;
        limit = (s3 * s3 + s3q * s3q > 0) ? 0.25 / sqrt(s3 * s3 + s3q * s3q) : 1e30;
        if (level > limit)
            level = limit;
        env_re = lin_re - level * (s3 * lin_re - s3q * lin_im) + V(noise_re);
        env_im = lin_im - level * (s3 * lin_im + s3q * lin_re) + V(noise_im);

        // add the RF capacitance
        cap_re = crf * (ddt(x_re) - 2 * `M_PI * flo * x_im);
        cap_im = crf * (ddt(x_im) + 2 * `M_PI * flo * x_re);

        I(xi) <+ env_re + cap_re;
        I(xq) <+ env_im + cap_im;

        // feed the baseband pairs, less the harmonic shunt
        bb_re = (kc_re * env_re + kc_im * env_im) / 2 - gsh * vb_re;
        bb_im = (kc_re * env_im - kc_im * env_re) / 2 - gsh * vb_im;

        I(bbip, bbin) <+ -bb_re;
        I(bbqp, bbqn) <+ -bb_im;
    end
endmodule
