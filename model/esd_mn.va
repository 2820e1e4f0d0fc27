// esd_mn: clamp transistor Mn of esd_array, the whole array as one device
`include "disciplines.vams"

module esd_mn_va(d, g, b, s);
    inout d, g, b, s;
    electrical d, g, b, s;
    // inner body behind the series resistance of each junction
    electrical bd, bs;

    // threshold and body, from the drain sweeps at body 0, 0.4 and 0.7 V
    parameter real vth0 = 0.7;
    parameter real kbody = 0.3;
    parameter real nbody = 0.05;
    parameter real vclamp = 0.8 from (0:inf);
    parameter real eta = 0.01;

    // strong inversion, from the drain sweeps at gates 1.5 to 4.5 V and the tied sweeps
    parameter real vsmooth = 0.15 from (0:inf);
    parameter real beta = 2.0 from (0:inf);
    parameter real vcrit = 1.5 from (0:inf);
    parameter real theta = 0.2 from [0:inf);
    parameter real msat = 5.0 from (0:inf);
    parameter real lambda = 0.05 from [0:inf);

    // subthreshold, from the tied sweeps below 0.6 V
    parameter real ioff = 0.05 from (0:inf);
    parameter real vslope = 0.035 from (0:inf);
    parameter real mknee = 1.0 from (0:inf);

    // body lift above 4 V, from the drain sweeps at 4 to 5 V
    parameter real vfold = 3.5;
    parameter real vspread = 0.4 from (0:inf);

    // junctions, from the tied sweeps below 0 V and the body current at body 0.4 and 0.7 V
    parameter real isd = 1e-15 from (0:inf);
    parameter real iss = 1e-15 from (0:inf);
    parameter real vjun = 0.03 from (0:inf);
    parameter real rjun = 5.0 from (0:inf);

    // capacitances, from the .ac run of the array
    parameter real cgs = 6.5e-12 from [0:inf);
    parameter real cgd = 1.2e-12 from [0:inf);
    parameter real cdb = 0.7e-12 from [0:inf);
    parameter real csb = 1.0e-12 from [0:inf);

    // |vds| rounding where drain and source swap, body clamp rounding, knee of explin
    localparam real vswap = 1e-3;
    localparam real vround = 0.05;
    localparam real xknee = 40.0;

    real vds, vmag, vshift, vgx, vbx, vdx;
    real vbi, vth, vov, vdsat, lift, vde, istrong, iweak, ilow, ihigh, ich;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // exp continued along its tangent above xknee, so Newton steps cannot overflow
    analog function real explin;
        input x, knee;
        real x, knee;
        begin
            if (x < knee)
                explin = exp(x);
            else
                explin = exp(knee) * (1 + x - knee);
        end
    endfunction

    analog begin
        // the lower of drain and source acts as the source
        vds = V(d, s);
        vmag = sqrt(vds * vds + vswap * vswap);
        vshift = (vds - vmag) / 2;
        vgx = V(g, s) - vshift;
        vbx = V(b, s) - vshift;
        vdx = vmag;

        // body lift
        vbi = vclamp - vround * softplus((vclamp - vbx) / vround);
        vth = vth0 - kbody * vbi - eta * vdx;
        vov = vsmooth * softplus((vgx - vth) / vsmooth);
        vdsat = 2 * vov / (1 + sqrt(1 + 2 * vov / vcrit));
        lift = vov * explin((vdx - vdsat - vfold) / vspread, xknee);
        vbx = vbx + lift;

        // threshold with the inner body clamped
        vbi = vclamp - vround * softplus((vclamp - vbx) / vround);
        vth = vth0 - kbody * vbi - eta * vdx;

        // strong inversion with velocity saturation and a smooth vdsat
        vov = vsmooth * softplus((vgx - vth) / vsmooth);
        vdsat = 2 * vov / (1 + sqrt(1 + 2 * vov / vcrit));
        vde = vdx / pow(1 + pow(vdx / vdsat, msat), 1 / msat);
        istrong = beta * (vov - vde / 2) * vde / (1 + vde / vcrit) / (1 + theta * vov)
                 * (1 + lambda * vdx) / (1 + nbody * vbi);

        // subthreshold, joined to strong inversion by a smooth minimum
        iweak = ioff * explin((vgx - vth) / vslope, xknee);
        if (iweak < istrong) begin
            ilow = iweak;
            ihigh = istrong;
        end else begin
            ilow = istrong;
            ihigh = iweak;
        end
        ich = ilow / pow(1 + pow(ilow / ihigh, mknee), 1 / mknee);
        I(d, s) <+ vds / vmag * ich;

        // junctions
        I(b, bd) <+ V(b, bd) / rjun;
        I(bd, d) <+ isd * (explin(V(bd, d) / vjun, xknee) - 1);
        I(b, bs) <+ V(b, bs) / rjun;
        I(bs, s) <+ iss * (explin(V(bs, s) / vjun, xknee) - 1);

        // charge
        I(g, s) <+ cgs * ddt(V(g, s));
        I(g, d) <+ cgd * ddt(V(g, d));
        I(d, b) <+ cdb * ddt(V(d, b));
        I(s, b) <+ csb * ddt(V(s, b));
    end
endmodule
