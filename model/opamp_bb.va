// Op-amp baseband equivalent

`include "constants.vams"
`include "disciplines.vams"

module opamp_bb(in, out);
    inout in, out;
    electrical in, out;

    electrical noise, y1, y2;

    parameter real a0 = 1000;
    parameter real f1 = 1e6 from (0:inf);
    parameter real f2 = 1e9 from (0:inf);
    parameter real k3 = 0;
    parameter real cin = 0 from [0:inf);
    parameter real en = 0 from [0:inf);
    parameter real fc = 0 from [0:inf);

    real u, y, knee, side;

    analog begin
        // add the input noise
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(en * en, "white");
        I(noise) <+ flicker_noise(en * en * fc, 1, "flicker");

        u = V(in) + V(noise);

        // apply both poles
        I(y1) <+ V(y1) + ddt(V(y1)) / (2 * `M_PI * f1) + a0 * u;
        I(y2) <+ V(y2) + ddt(V(y2)) / (2 * `M_PI * f2) - V(y1);

        // drive the output; a compressive cubic folds back at 1/sqrt(3 k3), so beyond 0.8 of that the
        // output goes on with the slope it has there
        y = V(y2);
        knee = (k3 > 0) ? 0.8 / sqrt(3 * k3) : 1e30;
        if (abs(y) <= knee)
            V(out) <+ y - k3 * y * y * y;
        else begin
            side = (y > 0) ? 1 : -1;
            V(out) <+ side * (knee - k3 * knee * knee * knee) + (1 - 3 * k3 * knee * knee) * (y - side * knee);
        end

        // load the input
        I(in) <+ cin * ddt(V(in));
    end
endmodule
