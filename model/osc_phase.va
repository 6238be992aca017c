// Behavioural oscillator with the divide-by-32 folded in, integrating its phase
`include "constants.vams"
`include "disciplines.vams"

module osc_phase(vctrl, nfine, ncoarse, fb, fbp, fbn, clk_q);
    input vctrl, nfine, ncoarse;
    output fb, fbp, fbn, clk_q;
    electrical vctrl, nfine, ncoarse, fb, fbp, fbn, clk_q;
    electrical cycles;

    // frequency law about the preset point, linear in the coarse code
    parameter real fpre = 10e9 from (0:inf);
    parameter real kvp = 450e6;
    parameter real kfine = -1e6;
    parameter real kcoarse = -18e6;
    parameter real vpre = 0.6;
    parameter real npre = 40;
    parameter real cpre = 64;

    // relative frequency that the integration loses at the run's step
    parameter real warp = 0 from (-0.01:0.01);

    // divided clock
    parameter real ndiv = 32 from (0:inf);
    parameter real vhigh = 1.2;
    parameter real tedge = 20e-12 from (0:inf);
    parameter real phase0 = 0;

    // the same clock at CML levels, as D5 gives it
    parameter real vtop = 2.5;
    parameter real vswing = 0.4 from (0:inf);
    parameter real tstart = 0 from [0:inf);

    // time step near the rising edge of fb: the step held within twin of it,
    // and the time point at most tfine late after it
    parameter real tfine = 0.5e-12 from (0:inf);
    parameter real twin = 50e-12 from [0:inf);

    parameter real cstate = 1e-12 from (0:inf);
    parameter real gstart = 1e3 from (0:inf);

    real f, w, angle, x, y, sharp;

    analog begin
        f = fpre + kcoarse * (V(ncoarse) - cpre) + kvp * (V(vctrl) - vpre) + kfine * (V(nfine) - npre);
        f = max(f, 0.1 * fpre);
        w = `M_TWO_PI * f / ndiv * (1 + warp * pow(f / fpre, 2));

        // The state counts cycles of the divided clock. Integrating a frequency
        // loses nothing at any step, where osc's quadrature pair loses
        // frequency with the square of the step and must be pre-warped.
        I(cycles) <+ cstate * (ddt(V(cycles)) - w / `M_TWO_PI);

        // held at phase0 until tstart
        if ($abstime <= tstart)
            I(cycles) <+ gstart * (V(cycles) - phase0 / `M_TWO_PI);

        // The deck must put a breakpoint at tstart. Gear gives a step across
        // the release a share of its rotation that does not depend on where the
        // release falls in it, and at a 50 ps step that moved the first edge by
        // 7 to 10 ps.

        angle = `M_TWO_PI * V(cycles);
        x = cos(angle);
        y = sin(angle);

        // divided clock, low while held, rising where the phase passes zero
        sharp = 2.197 / (`M_TWO_PI * fpre / ndiv * tedge);
        if ($abstime <= tstart) begin
            V(fb) <+ 0;
            V(fbp) <+ vtop - vswing;
            V(fbn) <+ vtop;
            V(clk_q) <+ 0;
        end else begin
            V(fb) <+ vhigh * (1 + tanh(sharp * y)) / 2;
            V(fbp) <+ vtop - vswing * (1 - tanh(sharp * y)) / 2;
            V(fbn) <+ vtop - vswing * (1 + tanh(sharp * y)) / 2;
            V(clk_q) <+ vhigh * (1 + tanh(sharp * x)) / 2;
        end

        // time points about each rising edge of fb
        angle = atan2(y, x);
        if (angle < 0 && angle > -`M_PI / 2)
            $bound_step(-angle / w + tfine);
        if (twin > 0 && x > 0 && abs(y) < w * twin)
            $bound_step(tfine);
    end
endmodule
