// LNTA baseband equivalent

`include "constants.vams"
`include "disciplines.vams"

module lnta_bb(in, out);
    inout in, out;
    electrical in, out;

    parameter real gm = 0.01;
    parameter real g3 = 0;
    parameter real cin = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real gout = 0 from [0:inf);
    parameter real inoise = 0 from [0:inf);
    parameter real fc = 0 from [0:inf);

    real v, knee, side;

    analog begin
        // draw the output current; a compressive cubic folds back at sqrt(-gm / (3 g3)), so beyond
        // 0.8 of that the current goes on with the slope it has there
        v = V(in);
        knee = (g3 * gm < 0) ? 0.8 * sqrt(-gm / (3 * g3)) : 1e30;
        if (abs(v) <= knee)
            I(out) <+ gm * v + g3 * v * v * v;
        else begin
            side = (v > 0) ? 1 : -1;
            I(out) <+ side * (gm * knee + g3 * knee * knee * knee) + (gm + 3 * g3 * knee * knee) * (v - side * knee);
        end
        I(out) <+ gout * V(out) + cout * ddt(V(out));

        // add the output noise
        I(out) <+ white_noise(inoise * inoise, "white");
        I(out) <+ flicker_noise(inoise * inoise * fc, 1, "flicker");

        // load the input
        I(in) <+ cin * ddt(V(in));
    end
endmodule
