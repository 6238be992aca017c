// Behavioural oscillator with the divide-by-32 folded in
`include "constants.vams"
`include "disciplines.vams"

module osc(vctrl, nfine, ncoarse, fb, fbp, fbn, clk_q);
    input vctrl, nfine, ncoarse;
    output fb, fbp, fbn, clk_q;
    electrical vctrl, nfine, ncoarse, fb, fbp, fbn, clk_q;
    electrical x, y;

    // frequency law about the preset point
    parameter real fpre = 10e9 from (0:inf);
    parameter real kvp = 450e6;
    parameter real kfine = -1e6;
    parameter real kcoarse = -18e6;
    parameter real vpre = 0.6;
    parameter real npre = 40;
    parameter real cpre = 64;

    // coarse law: 0 linear in the code, 1 with 1/f^2 linear in the code
    parameter integer bandlaw = 0 from [0:1];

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

    // One picofarad on each state keeps its currents near a milliamp, far
    // above the simulator's absolute current tolerance.
    parameter real cstate = 1e-12 from (0:inf);
    parameter real greg = 0.1 from (0:inf);
    parameter real gstart = 1e3 from (0:inf);

    real band, fband, scale, f, w, r2, sharp, angle;

    analog begin
        // Coarse band. 1/f^2 is linear in the coarse capacitance, with the slope
        // kcoarse at the preset, and the fine bank and varactor are fixed
        // capacitances that move f as f^3. The linear law keeps decks that set
        // their bands by it.
        if (bandlaw == 1) begin
            band = 1 / (fpre * fpre) - 2 * kcoarse / (fpre * fpre * fpre) * (V(ncoarse) - cpre);
            fband = 1 / sqrt(max(band, 0.01 / (fpre * fpre)));
            scale = pow(fband / fpre, 3);
        end else begin
            fband = fpre + kcoarse * (V(ncoarse) - cpre);
            scale = 1;
        end
        f = fband + scale * (kvp * (V(vctrl) - vpre) + kfine * (V(nfine) - npre));
        f = max(f, 0.1 * fpre);
        w = `M_TWO_PI * f / ndiv * (1 + warp * pow(f / fpre, 2));
        r2 = V(x) * V(x) + V(y) * V(y);

        // quadrature states with amplitude regulation
        I(x) <+ cstate * (ddt(V(x)) + w * V(y) - greg * w * (1 - r2) * V(x));
        I(y) <+ cstate * (ddt(V(y)) - w * V(x) - greg * w * (1 - r2) * V(y));

        // The operating point has the states at zero, where nothing would ever
        // start. We pin them to the unit circle at phase0 until tstart, so the
        // phase does not depend on the codes the logic drives before its reset.
        if ($abstime <= tstart) begin
            I(x) <+ gstart * (V(x) - cos(phase0));
            I(y) <+ gstart * (V(y) - sin(phase0));
        end

        // Trapezoidal integration loses half the rotation of the step that
        // crosses the release, so the steps shrink geometrically towards it.
        if (tstart > 0 && $abstime < tstart && $abstime > tstart - 50e-12)
            $bound_step((tstart - $abstime) / 2 + tfine / 50);

        // divided clock, low while held, rising where the phase passes zero
        sharp = 2.197 / (`M_TWO_PI * fpre / ndiv * tedge);
        // clk_q leads fb by a quarter period, as D5's master latch does, so it
        // is high from a quarter period before each rising edge of fb to a
        // quarter period after it.
        if ($abstime <= tstart) begin
            V(fb) <+ 0;
            V(fbp) <+ vtop - vswing;
            V(fbn) <+ vtop;
            V(clk_q) <+ 0;
        end else begin
            V(fb) <+ vhigh * (1 + tanh(sharp * V(y))) / 2;
            V(fbp) <+ vtop - vswing * (1 - tanh(sharp * V(y))) / 2;
            V(fbn) <+ vtop - vswing * (1 + tanh(sharp * V(y))) / 2;
            V(clk_q) <+ vhigh * (1 + tanh(sharp * V(x))) / 2;
        end

        // The digital side sees an edge only at the first time point past the
        // threshold, so the step ahead of each rising edge of fb ends at most
        // tfine past it. With twin at 0 that is all; the held window gives
        // smooth CML edges to a transistor load.
        angle = atan2(V(y), V(x));
        if (angle < 0 && angle > -`M_PI / 2)
            $bound_step(-angle / w + tfine);
        if (twin > 0 && V(x) > 0 && abs(V(y)) < w * twin)
            $bound_step(tfine);
    end
endmodule
