// =============================================================================
// crisp_ring.va -- ring DCO and injection mux, continuous model
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

`define level(x) (0.5 * (1 + tanh(12 * ((x) / supply - 0.5))))
`define either(a, b) ((a) + (b) - (a) * (b))
`define between(x, x0, x1, y0, y1) ((x1) > (x0) ? (y0) + ((y1) - (y0)) * ((x) - (x0)) / ((x1) - (x0)) : (y0))

// The fine code comes in binary (FINE0 to FINE9), as the logic's model
// wrapper gives it, not on the DAC's thermometer and binary lines.
module crisp_ring (REF, SEL, SELB, B0, B1, B2, B3, B4,
                   FINE0, FINE1, FINE2, FINE3, FINE4, FINE5, FINE6, FINE7, FINE8, FINE9,
                   CKDIV, CK, CKN, F, EDGE, ADMIT, VDD, VSS);
    input REF, SEL, SELB, B0, B1, B2, B3, B4;
    input FINE0, FINE1, FINE2, FINE3, FINE4, FINE5, FINE6, FINE7, FINE8, FINE9, CKDIV;
    output CK, CKN, F, EDGE, ADMIT;
    inout VDD, VSS;
    electrical REF, SEL, SELB, B0, B1, B2, B3, B4;
    electrical FINE0, FINE1, FINE2, FINE3, FINE4, FINE5, FINE6, FINE7, FINE8, FINE9;
    electrical CKDIV, CK, CKN, F, EDGE, ADMIT, VDD, VSS;
    electrical refb, late, held, slow;

    // band law: ring period at fine code 512 at seven bands, rising band order
    parameter real band_a = 0;
    parameter real band_b = 8;
    parameter real band_c = 16;
    parameter real band_d = 20;
    parameter real band_e = 24;
    parameter real band_f = 28;
    parameter real band_g = 31;
    parameter real period_a = 3.9e-9;
    parameter real period_b = 3.2e-9;
    parameter real period_c = 2.4e-9;
    parameter real period_d = 2.0e-9;
    parameter real period_e = 1.6e-9;
    parameter real period_f = 1.25e-9;
    parameter real period_g = 0.95e-9;

    // fine span, f = f512 (1 + span (fine - 512) / 1024), linear in the band
    parameter real span_band_low  = 15;
    parameter real span_band_high = 28;
    parameter real span_low       = 0.16;
    parameter real span_high      = 0.16;

    // stage delay scale, ADMIT lead, time-out, EDGE delay and the delay
    // from REF to CK through an open window, each from mid-swing
    parameter real fit        = 0.62;
    parameter real admit_lead = 0.8;
    parameter real timeout    = 7;
    parameter real edge_delay = 20e-12;
    parameter real ref_delay  = 100e-12;

    // Stage capacitance.  Inside a transistor top a larger value keeps the
    // pin and wire loads from slowing the stages.
    parameter real cap = 1e-15;

    real supply, band, fine, period, span, scale, tau, tau_ref;
    real ref_level, sel_level, selb_level, f_level, ckn_level, ck_level;
    real admit_level, refb_level, late_level, held_level, slow_level, ckdiv_level;
    real up, down;

    analog begin
        supply = max(V(VDD, VSS), 0.1);

        // ------------------------------------------------------------ codes
        band = `level(V(B0, VSS)) + 2 * `level(V(B1, VSS)) + 4 * `level(V(B2, VSS))
             + 8 * `level(V(B3, VSS)) + 16 * `level(V(B4, VSS));
        fine = `level(V(FINE0, VSS)) + 2 * `level(V(FINE1, VSS)) + 4 * `level(V(FINE2, VSS))
             + 8 * `level(V(FINE3, VSS)) + 16 * `level(V(FINE4, VSS)) + 32 * `level(V(FINE5, VSS))
             + 64 * `level(V(FINE6, VSS)) + 128 * `level(V(FINE7, VSS)) + 256 * `level(V(FINE8, VSS))
             + 512 * `level(V(FINE9, VSS));

        // ------------------------------------------------------------ stage delay
        if (band <= band_b)      period = `between(band, band_a, band_b, period_a, period_b);
        else if (band <= band_c) period = `between(band, band_b, band_c, period_b, period_c);
        else if (band <= band_d) period = `between(band, band_c, band_d, period_c, period_d);
        else if (band <= band_e) period = `between(band, band_d, band_e, period_d, period_e);
        else if (band <= band_f) period = `between(band, band_e, band_f, period_e, period_f);
        else                     period = `between(band, band_f, band_g, period_f, period_g);
        span = `between(min(max(band, span_band_low), span_band_high), span_band_low, span_band_high,
                       span_low, span_high);
        scale = 1 + span * (fine - 512) / 1024;
        tau = fit * period / (6 * `M_LN2 * scale);

        // REFB's own stage takes about 14 ps of ref_delay
        tau_ref = max(ref_delay - 14e-12, 1e-12) / `M_LN2;

        // ------------------------------------------------------------ levels
        ref_level   = `level(V(REF, VSS));
        sel_level   = `level(V(SEL, VSS));
        selb_level  = `level(V(SELB, VSS));
        ck_level    = `level(V(CK, VSS));
        ckn_level   = `level(V(CKN, VSS));
        f_level     = `level(V(F, VSS));
        admit_level = `level(V(ADMIT, VSS));
        refb_level  = `level(V(refb, VSS));
        late_level  = `level(V(late, VSS));
        held_level  = `level(V(held, VSS));
        slow_level  = `level(V(slow, VSS));
        ckdiv_level = `level(V(CKDIV, VSS));

        // ------------------------------------------------------------ mux stage
        // CK = NOT(F SELB + REFB SEL), with the reference's pull-up held
        // back until ADMIT falls
        I(refb, VSS) <+ cap * ddt(V(refb, VSS))
                      - cap * (supply * (1 - ref_level * sel_level) - V(refb, VSS)) / 20e-12;
        up   = (1 - sel_level) * (1 - f_level);
        down = `either(f_level * selb_level, sel_level * `either(refb_level, admit_level * f_level));
        I(CK, VSS) <+ cap * ddt(V(CK, VSS))
                    - cap * ((up / tau + (1 - up) * (1 - admit_level) * (1 - refb_level) / tau_ref)
                             * (supply - V(CK, VSS)) - down * V(CK, VSS) / tau);

        // ------------------------------------------------------------ starved stages
        I(CKN, VSS) <+ cap * ddt(V(CKN, VSS)) - cap * (supply * (1 - ck_level) - V(CKN, VSS)) / tau;
        I(F, VSS)   <+ cap * ddt(V(F, VSS)) - cap * (supply * (1 - ckn_level) - V(F, VSS)) / tau;

        // ------------------------------------------------------------ ADMIT and time-out
        I(ADMIT, VSS) <+ cap * ddt(V(ADMIT, VSS))
                       - cap * (supply * `either(1 - ckn_level, late_level) - V(ADMIT, VSS)) / (admit_lead * tau);
        I(late, VSS) <+ cap * ddt(V(late, VSS))
                      - cap * (ckn_level * (supply - V(late, VSS)) / (timeout * tau)
                               - (1 - ckn_level) * V(late, VSS) / 20e-12);

        // ------------------------------------------------------------ EDGE tap
        I(held, VSS) <+ cap * ddt(V(held, VSS))
                      - cap * (supply * ckdiv_level * `either(held_level, 1 - f_level) - V(held, VSS)) / 30e-12;
        I(slow, VSS) <+ cap * ddt(V(slow, VSS))
                      - cap * (supply * held_level - V(slow, VSS)) / (edge_delay / `M_LN2);
        I(EDGE, VSS) <+ cap * ddt(V(EDGE, VSS)) - cap * (supply * slow_level - V(EDGE, VSS)) / 10e-12;
    end
endmodule
