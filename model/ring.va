// pewband ring and dividers, behavioural

`include "constants.vams"
`include "disciplines.vams"

module pewband_ring(VCTRL, BAND4, BAND3, BAND2, BAND1, BAND0, NSEL2, NSEL1, NSEL0, DIV_RSTB, FB, CKA, CKB, CKC,
                    VDD, VSS);
    inout VCTRL, BAND4, BAND3, BAND2, BAND1, BAND0, NSEL2, NSEL1, NSEL0, DIV_RSTB, FB, CKA, CKB, CKC, VDD, VSS;
    electrical VCTRL, BAND4, BAND3, BAND2, BAND1, BAND0, NSEL2, NSEL1, NSEL0, DIV_RSTB, FB, CKA, CKB, CKC, VDD, VSS;

    // Both phases are held as their distance from a nominal ramp (fref for FB, N fref for the taps), so
    // that the node stays small in lock and the simulator's relative tolerances stay tight on it.
    electrical divided, ring;

    // Period fit of each band, T(V) = t0 + t1 (V - vm) + t2 (V - vm)^2 on vmin..vmax
    parameter real vm = 1.0;
    parameter real t0_0 = 1e-9 from (0:inf), t1_0 = 0, t2_0 = 0, vmin_0 = 0, vmax_0 = 1.8;
    parameter real t0_1 = 1e-9 from (0:inf), t1_1 = 0, t2_1 = 0, vmin_1 = 0, vmax_1 = 1.8;
    parameter real t0_2 = 1e-9 from (0:inf), t1_2 = 0, t2_2 = 0, vmin_2 = 0, vmax_2 = 1.8;
    parameter real t0_3 = 1e-9 from (0:inf), t1_3 = 0, t2_3 = 0, vmin_3 = 0, vmax_3 = 1.8;
    parameter real t0_4 = 1e-9 from (0:inf), t1_4 = 0, t2_4 = 0, vmin_4 = 0, vmax_4 = 1.8;
    parameter real t0_5 = 1e-9 from (0:inf), t1_5 = 0, t2_5 = 0, vmin_5 = 0, vmax_5 = 1.8;
    parameter real t0_6 = 1e-9 from (0:inf), t1_6 = 0, t2_6 = 0, vmin_6 = 0, vmax_6 = 1.8;
    parameter real t0_7 = 1e-9 from (0:inf), t1_7 = 0, t2_7 = 0, vmin_7 = 0, vmax_7 = 1.8;
    parameter real t0_8 = 1e-9 from (0:inf), t1_8 = 0, t2_8 = 0, vmin_8 = 0, vmax_8 = 1.8;
    parameter real t0_9 = 1e-9 from (0:inf), t1_9 = 0, t2_9 = 0, vmin_9 = 0, vmax_9 = 1.8;
    parameter real t0_10 = 1e-9 from (0:inf), t1_10 = 0, t2_10 = 0, vmin_10 = 0, vmax_10 = 1.8;
    parameter real t0_11 = 1e-9 from (0:inf), t1_11 = 0, t2_11 = 0, vmin_11 = 0, vmax_11 = 1.8;
    parameter real t0_12 = 1e-9 from (0:inf), t1_12 = 0, t2_12 = 0, vmin_12 = 0, vmax_12 = 1.8;
    parameter real t0_13 = 1e-9 from (0:inf), t1_13 = 0, t2_13 = 0, vmin_13 = 0, vmax_13 = 1.8;
    parameter real t0_14 = 1e-9 from (0:inf), t1_14 = 0, t2_14 = 0, vmin_14 = 0, vmax_14 = 1.8;
    parameter real t0_15 = 1e-9 from (0:inf), t1_15 = 0, t2_15 = 0, vmin_15 = 0, vmax_15 = 1.8;
    parameter real t0_16 = 1e-9 from (0:inf), t1_16 = 0, t2_16 = 0, vmin_16 = 0, vmax_16 = 1.8;

    // Reference, edges, reset and taps
    parameter real fref = 50e6 from (0:inf);
    parameter real tmin = 0.2e-9 from (0:inf);
    parameter real tedge = 50e-12 from (0:inf);
    parameter real tland = 0.5e-12 from (0:inf);
    parameter real hmax = 4e-9 from (0:inf);
    parameter real treset = 0.2e-9 from (0:inf);
    parameter integer taps = 0 from [0:1];
    parameter real tap_edge = 0.035 from (0:0.25);

    real supply, volts, t0, t1, t2, vlow, vhigh, period, fring, ratio, run, rate, phase, target;
    real duty, sharp, ahead, scale, ringphase;
    integer band;

    analog begin
        supply = V(VDD, VSS);

        // Read the band: the count of units switched in, in binary, 16 at most
        band = 0;
        if (V(BAND0, VSS) > 0.5 * supply) band = band + 1;
        if (V(BAND1, VSS) > 0.5 * supply) band = band + 2;
        if (V(BAND2, VSS) > 0.5 * supply) band = band + 4;
        if (V(BAND3, VSS) > 0.5 * supply) band = band + 8;
        if (V(BAND4, VSS) > 0.5 * supply) band = band + 16;

        // Period of the band, the fitted quadratic on vmin..vmax and its tangent beyond
        case (band)
            0: begin t0 = t0_0; t1 = t1_0; t2 = t2_0; vlow = vmin_0; vhigh = vmax_0; end
            1: begin t0 = t0_1; t1 = t1_1; t2 = t2_1; vlow = vmin_1; vhigh = vmax_1; end
            2: begin t0 = t0_2; t1 = t1_2; t2 = t2_2; vlow = vmin_2; vhigh = vmax_2; end
            3: begin t0 = t0_3; t1 = t1_3; t2 = t2_3; vlow = vmin_3; vhigh = vmax_3; end
            4: begin t0 = t0_4; t1 = t1_4; t2 = t2_4; vlow = vmin_4; vhigh = vmax_4; end
            5: begin t0 = t0_5; t1 = t1_5; t2 = t2_5; vlow = vmin_5; vhigh = vmax_5; end
            6: begin t0 = t0_6; t1 = t1_6; t2 = t2_6; vlow = vmin_6; vhigh = vmax_6; end
            7: begin t0 = t0_7; t1 = t1_7; t2 = t2_7; vlow = vmin_7; vhigh = vmax_7; end
            8: begin t0 = t0_8; t1 = t1_8; t2 = t2_8; vlow = vmin_8; vhigh = vmax_8; end
            9: begin t0 = t0_9; t1 = t1_9; t2 = t2_9; vlow = vmin_9; vhigh = vmax_9; end
            10: begin t0 = t0_10; t1 = t1_10; t2 = t2_10; vlow = vmin_10; vhigh = vmax_10; end
            11: begin t0 = t0_11; t1 = t1_11; t2 = t2_11; vlow = vmin_11; vhigh = vmax_11; end
            12: begin t0 = t0_12; t1 = t1_12; t2 = t2_12; vlow = vmin_12; vhigh = vmax_12; end
            13: begin t0 = t0_13; t1 = t1_13; t2 = t2_13; vlow = vmin_13; vhigh = vmax_13; end
            14: begin t0 = t0_14; t1 = t1_14; t2 = t2_14; vlow = vmin_14; vhigh = vmax_14; end
            15: begin t0 = t0_15; t1 = t1_15; t2 = t2_15; vlow = vmin_15; vhigh = vmax_15; end
            default: begin t0 = t0_16; t1 = t1_16; t2 = t2_16; vlow = vmin_16; vhigh = vmax_16; end
        endcase
        volts = V(VCTRL, VSS);
        if (volts < vlow)
            period = t0 + t1 * (vlow - vm) + t2 * (vlow - vm) * (vlow - vm)
                     + (t1 + 2 * t2 * (vlow - vm)) * (volts - vlow);
        else if (volts > vhigh)
            period = t0 + t1 * (vhigh - vm) + t2 * (vhigh - vm) * (vhigh - vm)
                     + (t1 + 2 * t2 * (vhigh - vm)) * (volts - vhigh);
        else
            period = t0 + t1 * (volts - vm) + t2 * (volts - vm) * (volts - vm);
        fring = 1 / max(period, tmin);

        // Read N from nsel: N = 2 (6 + nsel)
        ratio = 12;
        if (V(NSEL0, VSS) > 0.5 * supply) ratio = ratio + 2;
        if (V(NSEL1, VSS) > 0.5 * supply) ratio = ratio + 4;
        if (V(NSEL2, VSS) > 0.5 * supply) ratio = ratio + 8;

        // Run the dividers while DIV_RSTB is high; the operating point counts as reset
        run = 0.5 * (1 + tanh((V(DIV_RSTB, VSS) - 0.5 * supply) / (0.02 * supply)));
        if ($abstime <= 0)
            run = 0;

        // Integrate the divided phase, or relax it to its reset value. Reset leaves the phase half a ring
        // cycle past the end of an FB pulse, so that FB stays low at release and first rises 6.5 ring cycles
        // short of one FB period later, close to divc's rise at CK2 edge R - 2.
        duty = 6 / ratio;
        phase = V(divided) + fref * $abstime;
        target = -1 + duty + 0.5 / ratio;
        rate = run * (fring / ratio - fref) + (1 - run) * (-(phase - target) / treset - fref);
        I(divided) <+ 1e-9 * ddt(V(divided));
        I(divided) <+ -1e-9 * rate;

        // Shape FB: high for three CK2 cycles (6/N of a period) from each integer phase, edges of tedge
        sharp = 2.197 / (`M_TWO_PI * sin(`M_PI * duty) * tedge * fring / ratio);
        V(FB, VSS) <+ supply * run
                      * 0.5 * (1 + tanh(sharp * (cos(`M_TWO_PI * (phase - 0.5 * duty)) - cos(`M_PI * duty))));

        // Land a time point just after each rising edge of FB, so that the bridge sees it within tland. The
        // simulator rejects a step that ends with a bound under 0.9 of itself, so the edge is approached in
        // equal steps of at most hmax and the last one ends just past it. The falling edge is not bounded.
        if (run > 0.5) begin
            ahead = (1 + floor(phase) - phase) / (fring / ratio);
            $bound_step(ahead / (1 + floor(ahead / hmax)) + tland);
        end

        // Integrate the ring phase for the taps: CKA, then CKC and CKB a third of a period apart
        I(ring) <+ 1e-9 * ddt(V(ring));
        if (taps == 1 && $abstime > 0) begin
            I(ring) <+ -1e-9 * (fring - ratio * fref);
            ringphase = V(ring) + ratio * fref * $abstime;
            scale = 2.197 / (`M_TWO_PI * tap_edge);
            V(CKA, VSS) <+ 0.5 * supply * (1 + tanh(scale * sin(`M_TWO_PI * ringphase)));
            V(CKC, VSS) <+ 0.5 * supply * (1 + tanh(scale * sin(`M_TWO_PI * (ringphase - 1.0 / 3))));
            V(CKB, VSS) <+ 0.5 * supply * (1 + tanh(scale * sin(`M_TWO_PI * (ringphase - 2.0 / 3))));
        end else begin
            I(ring) <+ 1e-9 * V(ring) / treset;
            V(CKA, VSS) <+ 0;
            V(CKB, VSS) <+ 0;
            V(CKC, VSS) <+ 0;
        end
    end
endmodule
