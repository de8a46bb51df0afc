// Behavioural model of lna_core, fitted at 5.8 GHz at one corner by model/bench.py

`include "constants.vams"
`include "disciplines.vams"

module lna_core_va(RFIN, RFOUT, LBIN, BASE, EMIT, COLL, TAP, VCC, VSS, VSSO, EN, IREF);
    inout RFIN, RFOUT, LBIN, BASE, EMIT, COLL, TAP, VCC, VSS, VSSO, EN, IREF;
    electrical RFIN, RFOUT, LBIN, BASE, EMIT, COLL, TAP, VCC, VSS, VSSO, EN, IREF;
    electrical bin, bout, cmb, ddb, dmp, gsn, fdb, bdc, edc, cdc, bias, envelope, lag, charge, n1, n2, n3, n4, n5, n6, n7;

    // angular frequency of the fit
    parameter real w0 = 3.6442474e10;

    // DC blocks, tank capacitor, decoupling and ground snubber, each as series R and C;
    // the decoupling's damping branch too, fitted with Cdd from 1 to 5.8 GHz
    parameter real cbin = 2p from (0:inf);
    parameter real rbin = 0 from [0:inf);
    parameter real cbout = 2p from (0:inf);
    parameter real rbout = 0 from [0:inf);
    parameter real cm = 0.4p from (0:inf);
    parameter real rm = 0 from [0:inf);
    parameter real cdd = 10p from (0:inf);
    parameter real rdd = 0 from [0:inf);
    parameter real cdamp = 1f from (0:inf);
    parameter real rdamp = 1 from (0:inf);
    parameter real cgnd = 1p from (0:inf);
    parameter real rgnd = 0 from [0:inf);

    // pin capacitances to VSS, and the bias feed at LBIN as series R and C
    parameter real crfin = 0 from [0:inf);
    parameter real crfout = 0 from [0:inf);
    parameter real ctap = 0 from [0:inf);
    parameter real cvcc = 0 from [0:inf);
    parameter real clbin = 1f from (0:inf);
    parameter real rlbin = 0 from [0:inf);
    parameter real rhold = 20k from (0:inf);

    // wiring couplings between pins
    parameter real k_rfin_base = 0, k_rfin_tap = 0, k_rfin_rfout = 0;
    parameter real k_lbin_base = 0, k_lbin_tap = 0, k_lbin_rfout = 0;
    parameter real k_coll_tap = 0, k_coll_rfout = 0, k_coll_vcc = 0;

    // Q1 and Q2: admittances of BASE, EMIT and COLL to VSS apart from gm (g + w c at w0)
    parameter real gbb = 0, cbb = 0, gbe = 0, cbe = 0, gbc = 0, cbc = 0;
    parameter real geb = 0, ceb = 0, gee = 0, cee = 0, gec = 0, cec = 0;
    parameter real gcb = 0, ccb = 0, gce = 0, cce = 0, gcc = 0, ccc = 0;

    // transconductance and its third-order terms, a conductance and a charge, each
    // in a part that follows the RF waveform and a part that follows vbe's squared
    // envelope through one time constant (the cascode's base node)
    // gm rolls off through one pole, tau_gm, which also sets its phase at w0
    parameter real gm1 = 0.1;
    parameter real tau_gm = 0 from [0:inf);
    parameter real gm3 = 0;
    parameter real cm3 = 0;
    parameter real gms = 0;
    parameter real cms = 0;
    parameter real tau_envelope = 5n from (0:inf);

    // The third-order charge is differentiated through a 1 ps pole (the bench allows for
    // it at w0): a bare d/dt of vbe's cube into the collector stalled transients.
    parameter real tau_charge = 1p from (0:inf);

    // bias: Ic1, the VCC pin's own current, the reference's load, and the wake
    parameter real ic1 = 3.4m from (0:inf);
    parameter real ivcc = 0 from [0:inf);
    parameter real riref = 8k from (0:inf);
    parameter real tau = 15n from (0:inf);
    parameter real ven = 0.9;
    parameter real ven_width = 0.1 from (0:inf);

    // Short-circuit noise currents of BASE, EMIT, COLL, LBIN, RFIN, VCC and VSSO:
    // the lower Cholesky factor of their correlation at w0, row by row, the
    // imaginary parts through d/dt
    parameter real l11 = 0 from [0:inf);
    parameter real l21r = 0, l21i = 0, l22 = 0 from [0:inf);
    parameter real l31r = 0, l31i = 0, l32r = 0, l32i = 0, l33 = 0 from [0:inf);
    parameter real l41r = 0, l41i = 0, l42r = 0, l42i = 0, l43r = 0, l43i = 0;
    parameter real l44 = 0 from [0:inf);
    parameter real l51r = 0, l51i = 0, l52r = 0, l52i = 0, l53r = 0, l53i = 0, l54r = 0, l54i = 0;
    parameter real l55 = 0 from [0:inf);
    parameter real l61r = 0, l61i = 0, l62r = 0, l62i = 0, l63r = 0, l63i = 0, l64r = 0, l64i = 0;
    parameter real l65r = 0, l65i = 0, l66 = 0 from [0:inf);
    parameter real l71r = 0, l71i = 0, l72r = 0, l72i = 0, l73r = 0, l73i = 0, l74r = 0, l74i = 0;
    parameter real l75r = 0, l75i = 0, l76r = 0, l76i = 0, l77 = 0 from [0:inf);

    // DC tracking of BASE, EMIT, COLL, so that the fitted conductances carry no DC
    parameter real tau_dc = 1u from (0:inf);

    // Slow state nodes (DC tracking, bias, envelope) are scaled by gstate, so that
    // their d/dt stays near the circuit's own at the tiny steps of a breakpoint;
    // at 1 S a 1 us node stalled the transient at its last point.
    parameter real gstate = 1u from (0:inf);

    real vbe, on, vb, ve, vc;

    analog begin
        // DC blocks and the return networks
        I(RFIN, bin) <+ V(RFIN, bin) / max(rbin, 1m);
        I(bin, LBIN) <+ cbin * ddt(V(bin, LBIN));
        I(TAP, bout) <+ V(TAP, bout) / max(rbout, 1m);
        I(bout, RFOUT) <+ cbout * ddt(V(bout, RFOUT));
        I(COLL, cmb) <+ cm * ddt(V(COLL, cmb));
        I(cmb, VSSO) <+ V(cmb, VSSO) / max(rm, 1m);
        I(VCC, ddb) <+ cdd * ddt(V(VCC, ddb));
        I(ddb, VSSO) <+ V(ddb, VSSO) / max(rdd, 1m);
        I(VCC, dmp) <+ cdamp * ddt(V(VCC, dmp));
        I(dmp, VSSO) <+ V(dmp, VSSO) / rdamp;
        I(VSSO, gsn) <+ cgnd * ddt(V(VSSO, gsn));
        I(gsn, VSS) <+ V(gsn, VSS) / max(rgnd, 1m);

        // pins
        I(RFIN, VSS) <+ crfin * ddt(V(RFIN, VSS));
        I(RFOUT, VSS) <+ crfout * ddt(V(RFOUT, VSS));
        I(TAP, VSS) <+ ctap * ddt(V(TAP, VSS));
        I(VCC, VSS) <+ cvcc * ddt(V(VCC, VSS));
        I(LBIN, fdb) <+ V(LBIN, fdb) / max(rlbin, 1m);
        I(fdb, VSS) <+ clbin * ddt(V(fdb, VSS));

        // rhold keeps LBIN, and through Lb BASE, at EMIT's DC level, so that
        // vbe carries the signal alone. Near 1 Mohm the transient stalls at the
        // EN edge; 20 kohm loads LBIN by 50 uS, a tenth of the feed's own loss.
        I(LBIN, EMIT) <+ V(LBIN, EMIT) / rhold;

        // couplings
        I(RFIN, BASE) <+ k_rfin_base * ddt(V(RFIN, BASE));
        I(RFIN, TAP) <+ k_rfin_tap * ddt(V(RFIN, TAP));
        I(RFIN, RFOUT) <+ k_rfin_rfout * ddt(V(RFIN, RFOUT));
        I(LBIN, BASE) <+ k_lbin_base * ddt(V(LBIN, BASE));
        I(LBIN, TAP) <+ k_lbin_tap * ddt(V(LBIN, TAP));
        I(LBIN, RFOUT) <+ k_lbin_rfout * ddt(V(LBIN, RFOUT));
        I(COLL, TAP) <+ k_coll_tap * ddt(V(COLL, TAP));
        I(COLL, RFOUT) <+ k_coll_rfout * ddt(V(COLL, RFOUT));
        I(COLL, VCC) <+ k_coll_vcc * ddt(V(COLL, VCC));

        // DC levels, tracked well below the band
        I(bdc, VSS) <+ gstate * (tau_dc * ddt(V(bdc, VSS)) + V(bdc, BASE));
        I(edc, VSS) <+ gstate * (tau_dc * ddt(V(edc, VSS)) + V(edc, EMIT));
        I(cdc, VSS) <+ gstate * (tau_dc * ddt(V(cdc, VSS)) + V(cdc, COLL));
        vb = V(BASE, bdc);
        ve = V(EMIT, edc);
        vc = V(COLL, cdc);
        vbe = vb - ve;

        // Q1 and Q2 apart from gm
        I(BASE, VSS) <+ gbb * vb + gbe * ve + gbc * vc + ddt(cbb * vb + cbe * ve + cbc * vc);
        I(EMIT, VSS) <+ geb * vb + gee * ve + gec * vc + ddt(ceb * vb + cee * ve + cec * vc);
        I(COLL, VSS) <+ gcb * vb + gce * ve + gcc * vc + ddt(ccb * vb + cce * ve + ccc * vc);

        // bias after EN, first order
        on = 0.5 * (1 + tanh((V(EN, VSS) - ven) / ven_width));
        I(bias, VSS) <+ gstate * (tau * ddt(V(bias, VSS)) + V(bias, VSS) - on);

        // collector current: Ic1, gm, and the cubic conductance and charge
        I(envelope, VSS) <+ gstate * (tau_envelope * ddt(V(envelope, VSS)) + V(envelope, VSS) - vbe * vbe);
        I(lag, VSS) <+ tau_gm * ddt(V(lag, VSS)) + V(lag, VSS) - vbe;
        I(COLL, EMIT) <+ V(bias, VSS) * (ic1 + gm1 * V(lag, VSS) + gm3 * pow(vbe, 3) + gms * vbe * V(envelope, VSS));
        I(charge, VSS) <+ tau_charge * ddt(V(charge, VSS)) + V(charge, VSS)
                          - (cm3 * pow(vbe, 3) + cms * vbe * V(envelope, VSS)) / tau_charge;
        I(COLL, EMIT) <+ V(bias, VSS) * ((cm3 * pow(vbe, 3) + cms * vbe * V(envelope, VSS)) / tau_charge
                                         - V(charge, VSS));

        // the rest of the core's supply current, and the reference's load
        I(VCC, VSS) <+ ivcc * V(bias, VSS);
        I(IREF, VSS) <+ V(IREF, VSS) / riref;

        // noise
        I(n1, VSS) <+ V(n1, VSS) + white_noise(1, "n1");
        I(n2, VSS) <+ V(n2, VSS) + white_noise(1, "n2");
        I(n3, VSS) <+ V(n3, VSS) + white_noise(1, "n3");
        I(n4, VSS) <+ V(n4, VSS) + white_noise(1, "n4");
        I(n5, VSS) <+ V(n5, VSS) + white_noise(1, "n5");
        I(n6, VSS) <+ V(n6, VSS) + white_noise(1, "n6");
        I(n7, VSS) <+ V(n7, VSS) + white_noise(1, "n7");
        I(BASE, VSS) <+ l11 * V(n1, VSS);
        I(EMIT, VSS) <+ l21r * V(n1, VSS) + l22 * V(n2, VSS) + ddt(l21i * V(n1, VSS)) / w0;
        I(COLL, VSS) <+ l31r * V(n1, VSS) + l32r * V(n2, VSS) + l33 * V(n3, VSS)
                        + ddt(l31i * V(n1, VSS) + l32i * V(n2, VSS)) / w0;
        I(LBIN, VSS) <+ l41r * V(n1, VSS) + l42r * V(n2, VSS) + l43r * V(n3, VSS) + l44 * V(n4, VSS)
                        + ddt(l41i * V(n1, VSS) + l42i * V(n2, VSS) + l43i * V(n3, VSS)) / w0;
        I(RFIN, VSS) <+ l51r * V(n1, VSS) + l52r * V(n2, VSS) + l53r * V(n3, VSS) + l54r * V(n4, VSS)
                        + l55 * V(n5, VSS)
                        + ddt(l51i * V(n1, VSS) + l52i * V(n2, VSS) + l53i * V(n3, VSS)
                              + l54i * V(n4, VSS)) / w0;
        I(VCC, VSS) <+ l61r * V(n1, VSS) + l62r * V(n2, VSS) + l63r * V(n3, VSS) + l64r * V(n4, VSS)
                       + l65r * V(n5, VSS) + l66 * V(n6, VSS)
                       + ddt(l61i * V(n1, VSS) + l62i * V(n2, VSS) + l63i * V(n3, VSS)
                             + l64i * V(n4, VSS) + l65i * V(n5, VSS)) / w0;
        I(VSSO, VSS) <+ l71r * V(n1, VSS) + l72r * V(n2, VSS) + l73r * V(n3, VSS) + l74r * V(n4, VSS)
                        + l75r * V(n5, VSS) + l76r * V(n6, VSS) + l77 * V(n7, VSS)
                        + ddt(l71i * V(n1, VSS) + l72i * V(n2, VSS) + l73i * V(n3, VSS)
                              + l74i * V(n4, VSS) + l75i * V(n5, VSS) + l76i * V(n6, VSS)) / w0;
    end
endmodule
