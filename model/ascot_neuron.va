// ascot_neuron: behavioural model of the neuron (netlist neuron), ports as
// the cell's: VDD VSS A B C. The N-side mirror M6/M7 (pfet diode on A,
// output into C) and the P-side mirror M15/M16 (nfet diode on B, output out
// of C) are each one EKV long-channel transistor pair with a DIBL term, so
// that the diode's voltage falls as the summed current of many synapses
// grows and the output loses its headroom against C. One capacitance on
// each diode's node sets the model's pole. Parameters per corner are fitted
// by model/fit.tcl into model/ascot_params.spice.

`include "constants.vams"
`include "disciplines.vams"

module ascot_neuron(VDD, VSS, A, B, C);
    inout VDD, VSS, A, B, C;
    electrical VDD, VSS, A, B, C;

    // M6/M7: width over length of one side (four fingers), threshold
    // magnitude (V), slope factor, transconductance (A/V^2), DIBL (V/V)
    parameter real wlp = 1.0 from (0:inf);
    parameter real vtp = 1.0;
    parameter real np = 1.3 from (0:inf);
    parameter real kpp = 3.8e-5 from (0:inf);
    parameter real sgp = 0.0;
    // M15/M16, as above for the nfets
    parameter real wln = 1.0 from (0:inf);
    parameter real vtn = 0.86;
    parameter real nn = 1.25 from (0:inf);
    parameter real kpn = 1.1e-4 from (0:inf);
    parameter real sgn = 0.0;
    // capacitances of the nodes A (to VDD) and B (to VSS), which set the pole (F)
    parameter real ca = 1.0e-12 from [0:inf);
    parameter real cb = 1.0e-12 from [0:inf);
    // the supply range of the fit (V); outside it the model warns
    parameter real vddmin = 3.0;
    parameter real vddmax = 3.6;

    real ut, vdd, va, vb, vc;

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

    analog function real ekvf;
        input x;
        real x, s;
        begin
            s = softplus(0.5 * x);
            ekvf = s * s;
        end
    endfunction

    analog function real ekv;
        input vg, vs, vd, beta, vth, slope, dibl, uth;
        real vg, vs, vd, beta, vth, slope, dibl, uth, vp;
        begin
            vp = (vg - vth + dibl * (vd - vs)) / slope;
            ekv = 2.0 * slope * beta * uth * uth
                * (ekvf((vp - vs) / uth) - ekvf((vp - vd) / uth));
        end
    endfunction

    analog begin
        @(initial_step) begin
            // A supply still at 0 V, as in an operating point's first
            // iteration before the sources are solved, is not warned of.
            if (V(VDD, VSS) > vddmax + 0.01 || (V(VDD, VSS) < vddmin - 0.01 && V(VDD, VSS) > 0.1))
                $warning("ascot_neuron: supply %g V is outside the fitted %g to %g V; the model is not to be trusted there", V(VDD, VSS), vddmin, vddmax);
        end
        ut = $vt;
        vdd = V(VDD, VSS);
        va = V(A, VSS);
        vb = V(B, VSS);
        vc = V(C, VSS);
        // M6 diode and M7 output, from VDD
        I(VDD, A) <+ ekv(vdd - va, 0.0, vdd - va, kpp * wlp, vtp, np, sgp, ut);
        I(VDD, C) <+ ekv(vdd - va, 0.0, vdd - vc, kpp * wlp, vtp, np, sgp, ut);
        // M15 diode and M16 output, to VSS
        I(B, VSS) <+ ekv(vb, 0.0, vb, kpn * wln, vtn, nn, sgn, ut);
        I(C, VSS) <+ ekv(vb, 0.0, vc, kpn * wln, vtn, nn, sgn, ut);
        I(VDD, A) <+ ca * ddt(V(VDD, A));
        I(B, VSS) <+ cb * ddt(V(B, VSS));
    end
endmodule
