// schtill LDO macromodel

`include "disciplines.vams"
`include "constants.vams"

module schtill_ldo(VIN, GND, EN, VREF, VOUT, VPT, FB, INN);
    inout VIN, GND, EN, VREF, VOUT, VPT, FB, INN;
    electrical VIN, GND, EN, VREF, VOUT, VPT, FB, INN;
    electrical X, N1, N1S, G, IN_N, DN, IN_P, DP;

    // enable
    parameter real ven_trip = 0.75;
    parameter real ven_width = 0.02 from (0:inf);
    parameter real gpull = 1e-3 from (0:inf);

    // working point of the characterisation (1 mA load)
    parameter real vin0 = 1.8;
    parameter real vx0 = 1.0;
    parameter real vn10 = 1.0;
    parameter real vg0 = 1.0;
    parameter real vinn0 = 0.5;
    parameter real vinp0 = 1.3;

    // divider
    parameter real rdiv = 24e3 from (0:inf);
    parameter real kdiv = 0.8333 from (0:1);

    // stage 1 with its mirror node X
    parameter real gm1 = 10e-6;
    parameter real gm1_load = 0;
    parameter real gx = 50e-6;
    parameter real gx_load = 0;
    parameter real gxs = -50e-6;
    parameter real gxs_load = 0;
    parameter real cx = 0.1e-12 from [0:inf);
    parameter real gmm = 50e-6;
    parameter real gmm_load = 0;
    parameter real g1 = 1e-6;
    parameter real g1_load = 0;
    parameter real g1s = -1e-6;
    parameter real g1s_load = 0;
    parameter real c1 = 0.1e-12 from [0:inf);

    // C_N1, with C_N1b switched off by the load
    parameter real cn1a = 3e-12 from [0:inf);
    parameter real cn1b = 5e-12 from [0:inf);
    parameter real cn1s = 0.05e-12 from [0:inf);
    parameter real gsw_off = 5e-6 from (0:inf);
    parameter real gsw_on = 1e-3 from [0:inf);
    parameter real isw = 1.2e-3 from (0:inf);
    parameter real nsw = 4 from (0:inf);

    // stage 2 from N1 to G
    parameter real gm2 = 200e-6;
    parameter real gm2_load = 0;
    parameter real g2 = 2e-6;
    parameter real g2_load = 0;
    parameter real g2s = -1e-6;
    parameter real g2s_load = 0;
    parameter real cgd2 = 0.05e-12 from [0:inf);

    // rails of the stage outputs
    parameter real grail = 1e-3 from (0:inf);
    parameter real vrail = 0.01 from (0:inf);
    parameter real c2 = 0.2e-12 from [0:inf);

    // feedback stage, one set for each half-cell
    parameter real gman = 50e-6;
    parameter real rfn = 100e3 from (0:inf);
    parameter real gdn = 1e-6;
    parameter real cdn = 20e-15 from [0:inf);
    parameter real cinn = 20e-15 from [0:inf);
    parameter real gmbn = 50e-6;
    parameter real gmap = 50e-6;
    parameter real rfp = 100e3 from (0:inf);
    parameter real gdp = 1e-6;
    parameter real cdp = 20e-15 from [0:inf);
    parameter real cinp = 20e-15 from [0:inf);
    parameter real gmbp = 50e-6;

    // compensation capacitors
    parameter real cm = 4e-12 from [0:inf);
    parameter real cfn = 2e-12 from [0:inf);
    parameter real cfp = 2e-12 from [0:inf);
    parameter real cc = 10e-12 from [0:inf);

    // pass device
    parameter real ispec = 1e-3 from (0:inf);
    parameter real vth = 0.5;
    parameter real nslope = 1.3 from (0:inf);
    parameter real lambda = 0.1 from [0:inf);
    parameter real lambda_ov = 0.0 from [0:inf);
    parameter real dibl = 0.0 from [0:inf);
    parameter real cgs = 5e-12 from [0:inf);
    parameter real cgd = 1e-12 from [0:inf);
    parameter real cdb = 1e-12 from [0:inf);

    real en, vsg, vsd, vp, forward, reverse, ipass;
    real gm1e, gxe, gxse, gmme, g1e, g1se, gm2e, g2e, g2se, gswe;

    analog begin
        // enable level
        en = 0.5 * (1.0 + tanh((V(EN, GND) - ven_trip) / ven_width));

        // pass device, forward and reverse EKV currents
        vsg = V(VIN, G);
        vsd = V(VIN, VPT);
        vp = (vsg - vth + dibl * vsd) / nslope;
        forward = ln(1.0 + exp(vp / (2.0 * $vt)));
        reverse = ln(1.0 + exp((vp - vsd) / (2.0 * $vt)));
        ipass = ispec * (forward * forward - reverse * reverse) * (1.0 + (lambda + lambda_ov * forward) * vsd);
        I(VIN, VPT) <+ ipass;
        I(G, VIN) <+ cgs * ddt(V(G, VIN));
        I(G, VPT) <+ cgd * ddt(V(G, VPT));
        I(VPT, VIN) <+ cdb * ddt(V(VPT, VIN));

        // load-tracking bias
        gm1e = max(gm1 + gm1_load * ipass, 1e-3 * abs(gm1));
        gxe = max(gx + gx_load * ipass, 1e-3 * abs(gx));
        gxse = gxs + gxs_load * ipass;
        gmme = gmm + gmm_load * ipass;
        g1e = max(g1 + g1_load * ipass, 1e-3 * abs(g1));
        g1se = g1s + g1s_load * ipass;
        gm2e = gm2 + gm2_load * ipass;
        g2e = max(g2 + g2_load * ipass, 1e-3 * abs(g2));
        g2se = g2s + g2s_load * ipass;

        // stage 1 into X and N1. Stage currents return to GND, so the model gives no supply current.
        I(X, GND) <+ en * (0.5 * gm1e * V(VREF, INN) + gxe * (V(X, GND) - vx0) + gxse * (V(VIN, GND) - vin0));
        I(X, VIN) <+ cx * ddt(V(X, VIN)) + (1.0 - en) * gpull * V(X, VIN);
        I(N1, GND) <+ en * (-0.5 * gm1e * V(VREF, INN) + gmme * (V(X, GND) - vx0) + g1e * (V(N1, GND) - vn10) + g1se * (V(VIN, GND) - vin0));
        I(N1, VIN) <+ c1 * ddt(V(N1, VIN)) + (1.0 - en) * gpull * V(N1, VIN);

        // C_N1a to GND fixed, C_N1b to VIN through the load-driven switch
        gswe = gsw_off + gsw_on / (1.0 + pow(max(ipass, 0.0) / isw, nsw));
        I(N1, GND) <+ cn1a * ddt(V(N1, GND));
        I(N1, N1S) <+ gswe * V(N1, N1S);
        I(N1S, VIN) <+ (cn1b + cn1s) * ddt(V(N1S, VIN));

        // stage 2 into G
        I(G, GND) <+ en * (gm2e * (V(N1, GND) - vn10) + g2e * (V(G, GND) - vg0) + g2se * (V(VIN, GND) - vin0));
        I(N1, G) <+ cgd2 * ddt(V(N1, G));
        I(G, GND) <+ c2 * ddt(V(G, GND));
        I(G, VIN) <+ (1.0 - en) * gpull * V(G, VIN);

        // rails. The stages are linear, so without these a large step drives G
        // past VIN and N1 below GND and the loop never recovers.
        I(X, VIN) <+ grail * vrail * ln(1.0 + limexp(V(X, VIN) / vrail));
        I(GND, X) <+ grail * vrail * ln(1.0 + limexp(V(GND, X) / vrail));
        I(N1, VIN) <+ grail * vrail * ln(1.0 + limexp(V(N1, VIN) / vrail));
        I(GND, N1) <+ grail * vrail * ln(1.0 + limexp(V(GND, N1) / vrail));
        I(G, VIN) <+ grail * vrail * ln(1.0 + limexp(V(G, VIN) / vrail));
        I(GND, G) <+ grail * vrail * ln(1.0 + limexp(V(GND, G) / vrail));

        // feedback stage, NMOS half-cell
        I(VOUT, IN_N) <+ cfn * ddt(V(VOUT, IN_N));
        I(IN_N, GND) <+ cinn * ddt(V(IN_N, GND));
        I(IN_N, DN) <+ V(IN_N, DN) / rfn;
        I(DN, GND) <+ en * (gman * (V(IN_N, GND) - vinn0) + gdn * (V(DN, GND) - vinn0)) + cdn * ddt(V(DN, GND));
        I(DN, GND) <+ (1.0 - en) * gpull * V(DN, GND);
        I(G, GND) <+ en * gmbn * (V(DN, GND) - vinn0);

        // feedback stage, PMOS half-cell, referred to VIN
        I(VOUT, IN_P) <+ cfp * ddt(V(VOUT, IN_P));
        I(IN_P, VIN) <+ cinp * ddt(V(IN_P, VIN));
        I(IN_P, DP) <+ V(IN_P, DP) / rfp;
        I(DP, VIN) <+ en * (gmap * (V(IN_P, VIN) - vinp0 + vin0) + gdp * (V(DP, VIN) - vinp0 + vin0)) + cdp * ddt(V(DP, VIN));
        I(DP, VIN) <+ (1.0 - en) * gpull * V(DP, VIN);
        I(G, VIN) <+ en * gmbp * (V(DP, VIN) - vinp0 + vin0);

        // outer Miller through the mirror, passive Miller across the pass device.
        // The slope clamp's Csc is left out, because its diode carries no current at rest.
        I(VOUT, X) <+ cm * ddt(V(VOUT, X));
        I(VOUT, G) <+ cc * ddt(V(VOUT, G));

        // divider
        I(VOUT, FB) <+ V(VOUT, FB) / (rdiv * (1.0 - kdiv));
        I(FB, GND) <+ V(FB, GND) / (rdiv * kdiv);
    end
endmodule
