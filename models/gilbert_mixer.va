// Behavioural model of gilbert_mixer, with the ports of the transistor-level cell. The parameters come from an
// extracted typical run (models/gilbert_mixer.sp, written by models/fit.py).

`include "disciplines.vams"

module gilbert_mixer_va(vdd, vss, en, rfp, rfn, lop, lon, ifp, ifn);
    inout vdd, vss, en, rfp, rfn, lop, lon, ifp, ifn;
    electrical vdd, vss, en, rfp, rfn, lop, lon, ifp, ifn;
    electrical state;

    // differential transconductance into the loads, and its cubic term as the RF amplitude of the intercept
    parameter real gm = 10e-3 from (0:inf);
    parameter real vip3 = 0.4 from (0:inf);

    // loads: each IF pin has rl to vdd with cif across it, and sinks icm when enabled
    parameter real rl = 1.25e3 from (0:inf);
    parameter real cif = 4e-12 from [0:inf);
    parameter real icm = 0.3e-3 from [0:inf);

    // output offset, as a differential current into the loads
    parameter real ios = 0;

    // supply current besides the loads when enabled, and the whole supply current in power-down
    parameter real idd_on = 1.8e-3 from [0:inf);
    parameter real idd_off = 0.1e-6 from [0:inf);

    // time constant of the enable, and the LO voltage that steers the quad halfway
    parameter real tau = 30e-9 from (0:inf);
    parameter real vsw = 0.02 from (0:inf);

    // input resistance of the RF and LO pins
    parameter real rin = 10e3 from (0:inf);

    real on, vrf, steer, current;

    analog begin
        // the enable state follows half of VDD at en with one time constant
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.02));
        I(state) <+ V(state) - on;
        I(state) <+ tau * ddt(V(state));

        vrf = V(rfp, rfn);
        steer = tanh(V(lop, lon) / vsw);
        current = V(state) * (gm * (vrf - 4.0 / 3.0 * vrf * vrf * vrf / (vip3 * vip3)) * steer + ios);

        I(vdd, ifp) <+ V(vdd, ifp) / rl + cif * ddt(V(vdd, ifp));
        I(vdd, ifn) <+ V(vdd, ifn) / rl + cif * ddt(V(vdd, ifn));
        I(ifp, vss) <+ V(state) * icm + current / 2;
        I(ifn, vss) <+ V(state) * icm - current / 2;
        I(vdd, vss) <+ V(state) * (idd_on - 2 * icm) + idd_off;

        I(rfp, vss) <+ V(rfp, vss) / rin;
        I(rfn, vss) <+ V(rfn, vss) / rin;
        I(lop, vss) <+ V(lop, vss) / rin;
        I(lon, vss) <+ V(lon, vss) / rin;
    end
endmodule
