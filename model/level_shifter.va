// Level shifter in a stress, with the latch held in the state the stress finds worst.

`include "constants.vams"
`include "disciplines.vams"

module level_shifter_va(vddd, gndd, vdda, gnda, in, out, outb, inb);
    inout vddd, gndd, vdda, gnda, in, out, outb, inb;
    electrical vddd, gndd, vdda, gnda, in, out, outb, inb;

    // pull-up of the high output, a PMOS whose gate is the low output (stress transient)
    parameter real kp = 1e-5 from (0:inf);
    parameter real vtp = 0.5;
    parameter real vslope = 0.08 from (0:inf);

    // low output, a capacitive divider between the rails while its NMOS is off (stress transient)
    parameter real alpha = 0.3 from [0:1];
    parameter real glow = 1e-3 from (0:inf);
    parameter real vtn = 0.7;

    // node capacitances at zero bias, bench loads included (level shifter AC runs)
    parameter real c_out = 40e-15 from [0:inf);
    parameter real c_outb = 40e-15 from [0:inf);
    parameter real c_inb = 17e-15 from [0:inf);

    // share of the high output's capacitance that is to VDDA rather than GNDA (stress transient)
    parameter real couple = 0.15 from [0:1];

    // input inverter in the VDDD domain, fixed
    parameter real ginv = 1e-3 from (0:inf);
    parameter real vinv = 0.4;

    // leak on every driven node, so that a floating VDDD still has a DC path
    parameter real goff = 1e-12 from (0:inf);

    // 1 when outb follows VDDA, 0 when out does (stress transient, the worse copy)
    parameter integer outb_high = 1 from [0:1];

    real high, up, down;

    analog function real step;
        input x;
        real x;
        begin
            step = 0.5 * (1.0 + tanh(0.5 * x));
        end
    endfunction

    // PMOS with vg of gate drive and vds across it, square law above vtp and weak below
    analog function real pull_up;
        input vg, vds, kp, vtp, vslope;
        real vg, vds, kp, vtp, vslope;
        real arg, overdrive;
        begin
            arg = (vg - vtp) / vslope;
            overdrive = vslope * (arg > 30.0 ? arg + ln(1.0 + exp(-arg)) : ln(1.0 + exp(arg)));
            // The floor keeps tanh finite when the gate is far below threshold.
            pull_up = 0.5 * kp * overdrive * overdrive * tanh(2.0 * vds / (overdrive + 1e-6));
        end
    endfunction

    analog begin
        high = outb_high;

        // input inverter
        up = ginv * step((V(vddd, in) - vinv) / vslope) + goff;
        down = ginv * step((V(in, gndd) - vinv) / vslope) + goff;
        I(vddd, inb) <+ up * V(vddd, inb);
        I(inb, gndd) <+ down * V(inb, gndd) + c_inb * ddt(V(inb, gndd));

        // outb high, out low unless xmnu is on
        I(vdda, outb) <+ high * pull_up(V(vdda, out), V(vdda, outb), kp, vtp, vslope);
        I(out, gnda) <+ high * glow
            * (V(out, gnda) - alpha * (1.0 - step((V(inb, gnda) - vtn) / vslope)) * V(vdda, gnda));

        // out high, outb low unless xmnd is on
        I(vdda, out) <+ (1.0 - high) * pull_up(V(vdda, outb), V(vdda, out), kp, vtp, vslope);
        I(outb, gnda) <+ (1.0 - high) * glow
            * (V(outb, gnda) - alpha * (1.0 - step((V(in, gnda) - vtn) / vslope)) * V(vdda, gnda));

        // node loads
        I(out, gnda) <+ (1.0 - (1.0 - high) * couple) * c_out * ddt(V(out, gnda)) + goff * V(out, gnda);
        I(out, vdda) <+ (1.0 - high) * couple * c_out * ddt(V(out, vdda));
        I(outb, gnda) <+ (1.0 - high * couple) * c_outb * ddt(V(outb, gnda)) + goff * V(outb, gnda);
        I(outb, vdda) <+ high * couple * c_outb * ddt(V(outb, vdda));
    end
endmodule
