// ascot_synapse: behavioural model of the OTANPS synapse tile (netlist
// synapse), to stand in for the layout in arrays. Ports as the cell's:
// VDD VSS VW VIN VREF A B C. It drives the input pairs' currents into A, B
// and C; a neuron model (ascot_neuron) on A, B and C mirrors them.
//
// The law is the tile's own circuit, cut down: each device group is one
// EKV long-channel transistor (forward less reverse current, with a DIBL
// term), and the tail T is an internal unknown that the simulator solves, so
// that the pairs lose their drain headroom as the neuron's inputs fall,
// which is how many synapses on one neuron compress. The groups are
//   M1 and its replica M2 (nfet string, gate VW and VREF),
//   M8 and its replica M3 (pfet string, gate VW and VREF),
//   M9/M10 returning M2's current into T, M11/M12 taking M3's out of it,
//   M4/M5 the N-input pair (drains A and C), M13/M14 the P-input pair
//   (drains C and B).
// model/fit.tcl fits or reads each corner's parameters (the widths over
// lengths and the supply range are fixed) into model/ascot_params.spice.
// See the page "Verilog-A model" for the law and where it must not be used.

`include "constants.vams"
`include "disciplines.vams"

module ascot_synapse(VDD, VSS, VW, VIN, VREF, A, B, C);
    inout VDD, VSS, VW, VIN, VREF, A, B, C;
    electrical VDD, VSS, VW, VIN, VREF, A, B, C, X;

    // widths over lengths of each group, one finger or one string
    parameter real wl1 = 0.0233333 from (0:inf);   // M1, M2: six units in series
    parameter real wl8 = 0.12 from (0:inf);        // M8, M3: two units in series
    parameter real wl9 = 4.0 from (0:inf);         // M9, M10: four fingers
    parameter real wl11 = 4.0 from (0:inf);        // M11, M12: four fingers
    parameter real wl4 = 6.0 from (0:inf);         // M4, M5
    parameter real wl13 = 15.0 from (0:inf);       // M13, M14
    // nfet: threshold (V), slope factor, transconductance (A/V^2)
    parameter real vtn = 0.86;
    parameter real nn = 1.25 from (0:inf);
    parameter real kpn = 1.1e-4 from (0:inf);
    // pfet: threshold magnitude (V), slope factor, transconductance (A/V^2)
    parameter real vtp = 1.0;
    parameter real np = 1.27 from (0:inf);
    parameter real kpp = 3.8e-5 from (0:inf);
    // the strings' own threshold shifts (V) and transconductance factors
    parameter real dvt1 = 0.0;
    parameter real k1 = 1.0 from (0:inf);
    parameter real dvt8 = 0.0;
    parameter real k8 = 1.0 from (0:inf);
    // the input pairs' own threshold shifts (V), for their raised sources
    parameter real dvt4 = 0.0;
    parameter real dvt13 = 0.0;
    // DIBL: threshold fall per volt of drain-source voltage, by group
    parameter real sgn = 0.0;      // M4, M5
    parameter real sgp = 0.0;      // M13, M14
    parameter real sg1 = 0.0;      // M1, M2
    parameter real sg8 = 0.0;      // M8, M3
    parameter real sg9 = 0.0;      // M9, M10
    parameter real sg11 = 0.0;     // M11, M12
    // input capacitances to VSS (F)
    parameter real cw = 1.4e-13 from [0:inf);
    parameter real cin = 2.8e-13 from [0:inf);
    parameter real cref = 2.8e-13 from [0:inf);
    // the supply range of the fit (V); outside it the model warns
    parameter real vddmin = 3.0;
    parameter real vddmax = 3.6;

    real ut, vdd, vw, vin, vref, vt, va, vb, vc, side, t0;
    real i1, i2, i3, i8, i10, i12, i4, i5, i13, i14, vsg9, vgs11;

    // ln(1 + exp(x)) without overflow or loss of the small end
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else if (x < -30.0)
                softplus = exp(x);
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // EKV's interpolation: F(x) = ln^2(1 + exp(x/2))
    analog function real ekvf;
        input x;
        real x, s;
        begin
            s = softplus(0.5 * x);
            ekvf = s * s;
        end
    endfunction

    // the x that gives F(x) = y
    analog function real ekvinv;
        input y;
        real y, s;
        begin
            s = sqrt(max(y, 1.0e-30));
            if (s > 30.0)
                ekvinv = 2.0 * s;
            else if (s < 1.0e-6)
                ekvinv = 2.0 * ln(s + 0.5 * s * s);
            else
                ekvinv = 2.0 * ln(exp(s) - 1.0);
        end
    endfunction

    // drain current of an EKV transistor, all voltages from its bulk and
    // turned so that it conducts with a positive gate
    analog function real ekv;
        input vg, vs, vd, beta, vth, slope, dibl, uth;
        real vg, vs, vd, beta, vth, slope, dibl, uth, vp;
        begin
            vp = (vg - vth + dibl * (vd - vs)) / slope;
            ekv = 2.0 * slope * beta * uth * uth
                * (ekvf((vp - vs) / uth) - ekvf((vp - vd) / uth));
        end
    endfunction

    // gate-source voltage of a diode that carries the current
    analog function real diode;
        input current, beta, vth, slope, dibl, uth;
        real current, beta, vth, slope, dibl, uth, vp;
        begin
            vp = uth * ekvinv(current / (2.0 * slope * beta * uth * uth));
            diode = (slope * vp + vth) / (1.0 + dibl);
        end
    endfunction

    analog begin
        @(initial_step) begin
            // A supply still at 0 V, as in an operating point's first
            // iteration before the sources are solved, is not warned of.
            if (V(VDD, VSS) > vddmax + 0.01 || (V(VDD, VSS) < vddmin - 0.01 && V(VDD, VSS) > 0.1))
                $warning("ascot_synapse: supply %g V is outside the fitted %g to %g V; the model is not to be trusted there", V(VDD, VSS), vddmin, vddmax);
        end
        ut = $vt;
        vdd = V(VDD, VSS);
        vw = V(VW, VSS);
        vin = V(VIN, VSS);
        vref = V(VREF, VSS);
        // The tail T is solved as its estimate t0 plus the internal node X:
        // about one threshold below Vin when the nfet string wins (Vw above
        // VREF) and one above it when the pfet string wins. The currents
        // into X are those into T, so X's equation is Kirchhoff's law at T,
        // and Newton's iterations start near the answer.
        side = 0.5 * (1.0 + tanh((vw - vref) / 0.05));
        t0 = side * (vin - vtn - dvt4) / nn + (1.0 - side) * (vdd - (vdd - vin - vtp - dvt13) / np);
        vt = t0 + V(X, VSS);
        va = V(A, VSS);
        vb = V(B, VSS);
        vc = V(C, VSS);

        // weight strings: M1 sinks from T, M8 sources into it
        i1 = ekv(vw, 0.0, vt, kpn * k1 * wl1, vtn + dvt1, nn, sg1, ut);
        i8 = ekv(vdd - vw, 0.0, vdd - vt, kpp * k8 * wl8, vtp + dvt8, np, sg8, ut);
        // replicas on VREF, each with its drain on its mirror's diode
        i2 = ekv(vref, 0.0, vdd, kpn * k1 * wl1, vtn + dvt1, nn, 0.0, ut);
        i3 = ekv(vdd - vref, 0.0, vdd, kpp * k8 * wl8, vtp + dvt8, np, 0.0, ut);
        vsg9 = diode(i2, kpp * wl9, vtp, np, sg9, ut);
        vgs11 = diode(i3, kpn * wl11, vtn, nn, sg11, ut);
        i2 = ekv(vref, 0.0, vdd - vsg9, kpn * k1 * wl1, vtn + dvt1, nn, sg1, ut);
        i3 = ekv(vdd - vref, 0.0, vdd - vgs11, kpp * k8 * wl8, vtp + dvt8, np, sg8, ut);
        vsg9 = diode(i2, kpp * wl9, vtp, np, sg9, ut);
        vgs11 = diode(i3, kpn * wl11, vtn, nn, sg11, ut);
        // M10 returns I2 into T, M12 takes I3 out of it
        i10 = ekv(vsg9, 0.0, vdd - vt, kpp * wl9, vtp, np, sg9, ut);
        i12 = ekv(vgs11, 0.0, vt, kpn * wl11, vtn, nn, sg11, ut);
        // input pairs on the tail T
        i4 = ekv(vin, vt, va, kpn * wl4, vtn + dvt4, nn, sgn, ut);
        i5 = ekv(vref, vt, vc, kpn * wl4, vtn + dvt4, nn, sgn, ut);
        i13 = ekv(vdd - vin, vdd - vt, vdd - vc, kpp * wl13, vtp + dvt13, np, sgp, ut);
        i14 = ekv(vdd - vref, vdd - vt, vdd - vb, kpp * wl13, vtp + dvt13, np, sgp, ut);

        I(VDD, X) <+ i8 + i10;
        I(X, VSS) <+ i1 + i12 + 1.0e-12 * V(X, VSS);
        I(VDD, VSS) <+ i2 + i3;
        I(A, X) <+ i4;
        I(C, X) <+ i5;
        I(X, C) <+ i13;
        I(X, B) <+ i14;
        I(VW, VSS) <+ cw * ddt(V(VW, VSS));
        I(VIN, VSS) <+ cin * ddt(V(VIN, VSS));
        I(VREF, VSS) <+ cref * ddt(V(VREF, VSS));
    end
endmodule
