// esd_chain: the three inverters of esd_driver as a smooth switch with a lag, driving Mn's gate
`include "disciplines.vams"

module esd_chain_va(vdda, det, gate, gnda, on);
    inout vdda, det, gate, gnda, on;
    electrical vdda, det, gate, gnda, on;

    // first stage: its switching point and width against the supply, from its transfer at nine supplies
    parameter real ka = 0.5 from (0:1);
    parameter real kb = 0.4 from [0:1);
    parameter real vk = 1.2;
    parameter real sk = 0.3 from (0:inf);
    parameter real w0 = 0.003 from (0:inf);
    parameter real ws = 0.02 from [0:inf);
    // lag of the first two stages, from the extracted core's gate behind a fast supply edge
    parameter real tau = 1e-9 from (0:inf);

    // Mp and inv3's NMOS, from the driver with its gate forced, on and off
    parameter real bp = 0.02 from [0:inf);
    parameter real ap = 1.5 from (0:inf);
    parameter real vtp = 0.7;
    parameter real sp = 0.5 from (0:inf);
    parameter real bn = 0.03 from [0:inf);
    parameter real an = 1.3 from (0:inf);
    parameter real vtn = 0.8;
    parameter real sn = 0.3 from (0:inf);
    parameter real rpd = 2e3 from (0:inf);
    parameter real vs = 0.05 from (0:inf);

    // idle current at the corner supply
    parameter real gq = 0 from [0:inf);

    // negative supply: n-wells on vdda, drains of Mp and inv3's NMOS at the gate
    parameter real gw = 1e-3 from [0:inf);
    parameter real gp = 1e-3 from [0:inf);
    parameter real gn = 1e-3 from [0:inf);
    parameter real vj = 0.8;

    real vd, vg, s, vp, vn, knee_k, vsw, vw;

    analog function real knee;
        input v, g, vj, vs;
        real v, g, vj, vs;
        knee = g * (max(v - vj, 0) + vs * ln(1 + exp(-abs(v - vj) / vs)));
    endfunction

    analog begin
        vd = V(vdda, gnda);
        vg = V(gate, gnda);

        // switch and its lag
        knee_k = max(vd - vk, 0) + sk * ln(1 + exp(-abs(vd - vk) / sk));
        vsw = ka * vd + kb * knee_k;
        vw = w0 + ws * knee_k;
        s = 0.5 * (1 + tanh((vsw - V(det, gnda)) / (2 * vw)));
        I(on, gnda) <+ V(on, gnda) - s;
        I(on, gnda) <+ tau * ddt(V(on, gnda));

        // output stage
        vp = max(vd - vtp, 0) + vs * ln(1 + exp(-abs(vd - vtp) / vs));
        vn = max(vd - vtn, 0) + vs * ln(1 + exp(-abs(vd - vtn) / vs));
        I(vdda, gate) <+ V(on, gnda) * bp * pow(vp, ap) * tanh(V(vdda, gate) / (sp * vp + vs));
        I(gate, gnda) <+ (1 - V(on, gnda)) * bn * pow(vn, an) * tanh(vg / (sn * vn + vs));
        I(gate, gnda) <+ vg / rpd;

        // idle
        I(vdda, gnda) <+ gq * vd;

        // junctions
        I(gnda, vdda) <+ knee(-vd, gw, vj, vs);
        I(gate, vdda) <+ knee(V(gate, vdda), gp, vj, vs);
        I(gnda, gate) <+ knee(-vg, gn, vj, vs);
    end
endmodule
