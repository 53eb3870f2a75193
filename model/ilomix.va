// ilomix behavioural mixer

`include "constants.vams"
`include "disciplines.vams"

module ilomix_model(rfp, rfn, lo, ifp, ifn, cm);
    inout rfp, rfn, lo, ifp, ifn, cm;
    electrical rfp, rfn, lo, ifp, ifn, cm;
    electrical sump, sumn, loopp, loopn, ampp, ampn, coilp, coiln, out;

    // LO commutation, in volts of the LO phase voltage V(lo)
    parameter real lo_width = 0.1 from (0:inf);
    parameter real lo_overlap = 0.0;

    // Switch on-resistance against gate-to-channel voltage
    parameter real gate_on = 3.0;
    parameter real channel_ref = 1.3;
    parameter real ron0 = 8.0 from (0:inf);
    parameter real ron1 = 0.0;
    parameter real ron2 = 0.0;
    parameter real ron3 = 0.0;

    // TIA input: summing capacitance beside the amplifier branch, whose
    // resistance rises from sum_res by sum_shunt as the loop gain falls,
    // and bends with the current
    parameter real sum_cap = 10e-12 from [0:inf);
    parameter real sum_res = 0.5 from (0:inf);
    parameter real sum_res3 = 0.0;
    parameter real sum_shunt = 5.0 from (0:inf);
    parameter real sum_ind = 1e-9 from (0:inf);

    // TIA transimpedance into the 400 ohm load, and its output pole
    parameter real zt1 = 280.0;
    parameter real zt2 = 0.0;
    parameter real zt3 = 0.0;
    parameter real pole_hz = 500e6 from (0:inf);

    real phase_a, phase_b;
    real current;

    analog function real ron;
        input vgc, gate_on, channel_ref, ron0, ron1, ron2, ron3;
        real vgc, gate_on, channel_ref, ron0, ron1, ron2, ron3, dv;
        begin
            dv = vgc - (gate_on - channel_ref);
            ron = ron0 + dv*(ron1 + dv*(ron2 + dv*ron3));
        end
    endfunction

    analog begin
        // Share the on time between the two phases
        phase_a = 0.5*(1.0 + tanh((V(lo) + lo_overlap)/lo_width));
        phase_b = 0.5*(1.0 + tanh((lo_overlap - V(lo))/lo_width));

        // Commute through the four switches
        I(rfp, sump) <+ phase_a*V(rfp, sump)
            /ron(gate_on - 0.5*(V(rfp) + V(sump)), gate_on, channel_ref, ron0, ron1, ron2, ron3);
        I(rfn, sumn) <+ phase_a*V(rfn, sumn)
            /ron(gate_on - 0.5*(V(rfn) + V(sumn)), gate_on, channel_ref, ron0, ron1, ron2, ron3);
        I(rfp, sumn) <+ phase_b*V(rfp, sumn)
            /ron(gate_on - 0.5*(V(rfp) + V(sumn)), gate_on, channel_ref, ron0, ron1, ron2, ron3);
        I(rfn, sump) <+ phase_b*V(rfn, sump)
            /ron(gate_on - 0.5*(V(rfn) + V(sump)), gate_on, channel_ref, ron0, ron1, ron2, ron3);

        // Load each summing node
        // The amplifier and coil currents are carried as the voltages of ampp, ampn,
        // coilp and coiln, one volt an ampere.
        I(sump, cm) <+ sum_cap*ddt(V(sump, cm));
        I(sumn, cm) <+ sum_cap*ddt(V(sumn, cm));
        I(sump, loopp) <+ V(ampp);
        I(sumn, loopn) <+ V(ampn);
        I(ampp) <+ V(ampp)*(sum_res + sum_res3*V(ampp)*V(ampp)) - V(sump, loopp);
        I(ampn) <+ V(ampn)*(sum_res + sum_res3*V(ampn)*V(ampn)) - V(sumn, loopn);
        I(loopp, cm) <+ V(loopp, cm)/sum_shunt + V(coilp);
        I(loopn, cm) <+ V(loopn, cm)/sum_shunt + V(coiln);
        I(coilp) <+ sum_ind*ddt(V(coilp)) - V(loopp, cm);
        I(coiln) <+ sum_ind*ddt(V(coiln)) - V(loopn, cm);

        // Convert the differential branch current through one pole
        current = 0.5*(V(ampp) - V(ampn));
        I(out) <+ V(out) + current*(zt1 + current*(zt2 + current*zt3));
        I(out) <+ ddt(V(out))/(2.0*`M_PI*pole_hz);

        // Drive the load
        V(ifp, cm) <+ 0.5*V(out);
        V(ifn, cm) <+ -0.5*V(out);
    end
endmodule
