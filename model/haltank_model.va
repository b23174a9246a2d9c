// haltank as a resonator with a saturating negative conductance.
`include "constants.vams"
`include "disciplines.vams"

module haltank_model(tp, tn);
    inout tp, tn;
    electrical tp, tn, mid;
    branch (tp, mid) coil;

    // INDUCTOR
    // cells/inductor.sp: 6 nH differential, 9.05 ohm of metal loss at 27 C
    parameter real inductance = 6e-9 from (0:inf);
    parameter real resistance = 9.05 from [0:inf);
    parameter real tc1 = 3.9e-3;
    parameter real tnom = 27;

    // TANK CAPACITANCE
    (* type="instance" *) parameter real c_fixed = 0.45e-12 from (0:inf);
    (* type="instance" *) parameter real c_coarse = 0.18e-12 from [0:inf);
    (* type="instance" *) parameter real c_fine = 0.06e-12 from [0:inf);

    // CORE
    // i_max/v_k is the net small-signal conductance of everything but the inductor
    (* type="instance" *) parameter real i_max = 0.8e-3 from (0:inf);
    (* type="instance" *) parameter real v_k = 0.1 from (0:inf);

    real r_series;

    analog begin
        r_series = resistance*(1 + tc1*($temperature - `P_CELSIUS0 - tnom));

        V(coil) <+ inductance*ddt(I(coil));
        I(mid, tn) <+ V(mid, tn)/r_series;

        I(tp, tn) <+ ddt((c_fixed + c_coarse + c_fine)*V(tp, tn));
        I(tp, tn) <+ -i_max*tanh(V(tp, tn)/v_k);
    end
endmodule
