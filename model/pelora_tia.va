// ============================================================================
// pelora_tia.va  Behavioural model of the Pelora front end
// ============================================================================
// The poles are fitted with the 2 pF photodiode and the 5 pF load of the
// testbenches, and hold for those alone.

`include "constants.vams"
`include "disciplines.vams"

module pelora_tia(VDD, VSS, IBIAS, VREF, IN, OUT, PD);
    inout VDD, VSS, IBIAS, VREF, IN, OUT, PD;
    electrical VDD, VSS, IBIAS, VREF, IN, OUT, PD;
    electrical y, z, a, wake, inoise, vnoise;
    branch (IN, VSS) hold;

    // ------------------------------------------------------------------------
    // Parameters, fitted per corner by the model bench
    // ------------------------------------------------------------------------

    parameter real zt       = 100e3  from (0:inf);   // DC transimpedance, Ohm
    parameter real vos      = 0.0;                   // output offset at zero light, V
    parameter real f0       = 3e6    from (0:inf);   // natural frequency, Hz
    parameter real q        = 0.7    from (0:inf);   // quality factor
    parameter real tau      = 0.0    from [0:inf);   // all-pass delay, s
    parameter real vlow     = 0.005;                 // lowest output, V
    parameter real headroom = 0.010;                 // highest output below VDD, V
    parameter real knee     = 0.005  from (0:inf);   // width of the clip's knee, V
    parameter real in_psd   = 0.0    from [0:inf);   // white input noise current, A^2/Hz
    parameter real en_psd   = 0.0    from [0:inf);   // white noise voltage at IN, V^2/Hz
    parameter real idd      = 260e-6 from [0:inf);   // supply current, A
    parameter real idd_pd   = 0.0    from [0:inf);   // supply current under PD, A
    parameter real vsupply  = 0.55   from (0:inf);   // VDD at half of idd, V
    parameter real wsupply  = 0.05   from (0:inf);   // width of the supply current's rise, V
    parameter real vwork    = 0.3    from [0:inf);   // lowest working supply, V
    parameter real twake    = 1e-6   from (0:inf);   // wake-up time constant, s
    parameter real rbias    = 500e3  from (0:inf);   // IBIAS pin at its operating point, Ohm
    parameter real pd_width = 0.02   from (0:inf);   // PD threshold width, V

    // The hold is a conductance, so that power-down can release IN.
    localparam real ghold = 1.0;                     // hold conductance, S
    localparam real gate_width = 0.035;              // wake-up gate width on the state

    real w0, vdd, enable, on, gate, iph, target, vhigh, vout, supply;

    // softplus(x) = knee ln(1 + exp(x / knee)), written to avoid an overflow
    analog function real softplus;
        input x, width;
        real x, width;
        softplus = max(x, 0.0) + width * ln(1.0 + exp(-abs(x) / width));
    endfunction

    analog function real logistic;
        input x;
        real x;
        logistic = 1.0 / (1.0 + exp(-x));
    endfunction

    analog begin
        w0  = `M_TWO_PI * f0;
        vdd = V(VDD, VSS);

        // enable: PD low and VDD above the lowest working supply
        enable = logistic((0.5 * vdd - V(PD, VSS)) / pd_width)
               * logistic((vdd - vwork) / 0.01);

        // wake-up: the state charges with twake and switches the front end
        // on as it crosses half-way, which gives the transistors' dead time
        I(wake) <+ twake * ddt(V(wake)) + V(wake) - enable;
        gate = (logistic((V(wake) - 0.5) / gate_width) - logistic(-0.5 / gate_width))
             / (logistic(0.5 / gate_width) - logistic(-0.5 / gate_width));
        on = min(max(gate, 0.0), 1.0);

        // noise sources as voltages of 1 V per A and 1 V per V on noiseless nodes
        I(inoise) <+ V(inoise);
        I(inoise) <+ white_noise(in_psd, "input current");
        I(vnoise) <+ V(vnoise);
        I(vnoise) <+ white_noise(en_psd, "input voltage");

        // virtual ground: IN is held at VREF plus en, and the photocurrent
        // leaves through it; off, IN returns to OUT through zt
        I(hold) <+ on * ghold * (V(hold) - V(VREF, VSS) - V(vnoise));
        iph = -on * ghold * (V(hold) - V(VREF, VSS) - V(vnoise));
        I(IN, OUT) <+ (1.0 - on) * V(IN, OUT) / zt;

        // two poles: y'' + (w0 / q) y' + w0^2 y = w0^2 target
        target = on * (V(VREF, VSS) + vos + zt * (iph + V(inoise)));
        I(y) <+ ddt(V(y)) / w0 - V(z);
        I(z) <+ ddt(V(z)) / w0 + V(z) / q + V(y) - target;

        // all-pass (1 - s tau/2) / (1 + s tau/2) for the delay of the poles
        // above the band, which leaves the magnitude as it is
        I(a) <+ 0.5 * tau * ddt(V(a)) + V(a) - V(y);

        // clip between vlow and VDD - headroom
        vhigh = vdd - headroom;
        vout  = 2.0 * V(a) - V(y);
        vout  = vout - softplus(vout - vhigh, knee) + softplus(vlow - vout, knee);
        V(OUT, VSS) <+ on * vout;

        // supply current rises with VDD above the bias chain's threshold
        supply = logistic((vdd - vsupply) / wsupply);
        I(VDD, VSS) <+ supply * (on * idd + (1.0 - on) * idd_pd);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
