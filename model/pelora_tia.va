// ============================================================================
// pelora_tia.va  Behavioural model of the Pelora front end
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module pelora_tia(VDD, VSS, IBIAS, VREF, IN, OUT, PD);
    inout VDD, VSS, IBIAS, VREF, IN, OUT, PD;
    electrical VDD, VSS, IBIAS, VREF, IN, OUT, PD;
    electrical y, z, inoise;
    branch (IN, VSS) hold;

    // ------------------------------------------------------------------------
    // Parameters, fitted per corner by the model bench
    // ------------------------------------------------------------------------

    parameter real zt       = 100e3  from (0:inf);   // DC transimpedance, Ohm
    parameter real vos      = 0.0;                   // output offset at zero light, V
    parameter real f0       = 3e6    from (0:inf);   // natural frequency, Hz
    parameter real q        = 0.7    from (0:inf);   // quality factor
    parameter real vlow     = 0.005;                 // lowest output, V
    parameter real headroom = 0.010;                 // highest output below VDD, V
    parameter real knee     = 0.005  from (0:inf);   // width of the clip's knee, V
    parameter real in_psd   = 0.0    from [0:inf);   // white input noise current, A^2/Hz
    parameter real idd      = 260e-6 from [0:inf);   // supply current, A
    parameter real idd_pd   = 0.0    from [0:inf);   // supply current under PD, A
    parameter real rbias    = 500e3  from (0:inf);   // IBIAS pin at its operating point, Ohm
    parameter real pd_width = 0.02   from (0:inf);   // PD threshold width, V

    real w0, iph, target, vhigh, vout, enable;

    // softplus(x) = knee ln(1 + exp(x / knee)), written to avoid an overflow
    analog function real softplus;
        input x, width;
        real x, width;
        softplus = max(x, 0.0) + width * ln(1.0 + exp(-abs(x) / width));
    endfunction

    analog begin
        w0 = `M_TWO_PI * f0;

        // virtual ground: IN is held at VREF, the photocurrent leaves through it
        V(hold) <+ V(VREF, VSS);
        iph = -I(hold);

        // white input noise as a voltage of 1 V per A on a noiseless node
        I(inoise) <+ V(inoise);
        I(inoise) <+ white_noise(in_psd, "input");

        // two poles: y'' + (w0 / q) y' + w0^2 y = w0^2 target
        target = V(VREF, VSS) + vos + zt * (iph + V(inoise));
        I(y) <+ ddt(V(y)) / w0 - V(z);
        I(z) <+ ddt(V(z)) / w0 + V(z) / q + V(y) - target;

        // clip between vlow and VDD - headroom
        vhigh = V(VDD, VSS) - headroom;
        vout  = V(y) - softplus(V(y) - vhigh, knee) + softplus(vlow - V(y), knee);

        // power-down pulls OUT to VSS
        enable = 1.0 / (1.0 + exp((V(PD, VSS) - 0.5 * V(VDD, VSS)) / pd_width));
        V(OUT, VSS) <+ enable * vout;
        I(VDD, VSS) <+ enable * idd + (1.0 - enable) * idd_pd;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
