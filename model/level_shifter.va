// Level shifter in a stress, with the latch held in the state the stress finds worst.

`include "constants.vams"
`include "disciplines.vams"

// exp(x) that turns linear above 80, so Newton steps far from the solution stay finite
`define EXPLIM(x) ((x) < 80.0 ? exp(x) : exp(80.0) * ((x) - 79.0))

module level_shifter_va(vddd, gndd, vdda, gnda, in, out, outb, inb);
    inout vddd, gndd, vdda, gnda, in, out, outb, inb;
    electrical vddd, gndd, vdda, gnda, in, out, outb, inb;
    // inner ends of the latch and input junctions, each behind its series resistance
    electrical out_well, outb_well, out_bulk, outb_bulk, inb_well, inb_bulk;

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
    // Steep enough that an inverter with its gate at its source passes a few pA, below the input
    // junctions that hold inb once VDDD falls below GNDD.
    parameter real sinv = 0.02 from (0:inf);

    // leak on every driven node, so that a floating VDDD still has a DC path
    parameter real goff = 1e-12 from (0:inf);

    // latch PMOS drain to n-well, from out and outb to VDDA (level shifter, VDDA swept below the outputs)
    parameter real isd_p = 1e-16 from (0:inf);
    parameter real nd_p = 1.0 from (0:inf);
    parameter real isr_p = 1e-14 from [0:inf);
    parameter real nr_p = 2.0 from (0:inf);
    parameter real rs_p = 1e4 from (0:inf);

    // latch NMOS drain to substrate, from GNDA to out and outb (level shifter, GNDA swept above the outputs)
    parameter real isd_n = 1e-16 from (0:inf);
    parameter real nd_n = 1.0 from (0:inf);
    parameter real isr_n = 1e-14 from [0:inf);
    parameter real nr_n = 2.0 from (0:inf);
    parameter real rs_n = 1e3 from (0:inf);

    // input inverter with VDDD below GNDD, from inb to VDDD (XMPI's drain in its n-well) and from
    // GNDD to inb (XMNI, gate on GNDD), with in at GNDD (level shifter, VDDD swept below GNDD)
    parameter real isd_dp = 1e-16 from (0:inf);
    parameter real nd_dp = 1.0 from (0:inf);
    parameter real isr_dp = 1e-14 from [0:inf);
    parameter real nr_dp = 2.0 from (0:inf);
    parameter real rs_dp = 1e4 from (0:inf);
    parameter real isd_dn = 1e-16 from (0:inf);
    parameter real nd_dn = 1.0 from (0:inf);
    parameter real isr_dn = 1e-14 from [0:inf);
    parameter real nr_dn = 2.0 from (0:inf);
    parameter real rs_dn = 1e4 from (0:inf);

    // the corner's temperature, so that the card alone fixes the thermal voltage
    parameter real tfit = 27.0 from (-273.15:inf);

    // 1 when outb follows VDDA, 0 when out does (stress transient, the worse copy)
    parameter integer outb_high = 1 from [0:1];

    real high, up, down, phit;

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

    // diffusion and recombination currents of one junction with v across it
    analog function real junction;
        input v, isd, nd, isr, nr, phit;
        real v, isd, nd, isr, nr, phit;
        begin
            junction = isd * (`EXPLIM(v / (nd * phit)) - 1.0) + isr * (`EXPLIM(v / (nr * phit)) - 1.0);
        end
    endfunction

    analog begin
        high = outb_high;
        phit = `P_K * (tfit + `P_CELSIUS0) / `P_Q;

        // input inverter
        up = ginv * step((V(vddd, in) - vinv) / sinv) + goff;
        down = ginv * step((V(in, gndd) - vinv) / sinv) + goff;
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

        // latch junctions, off unless an output leaves the span of the rails
        I(out, out_well) <+ junction(V(out, out_well), isd_p, nd_p, isr_p, nr_p, phit);
        I(out_well, vdda) <+ V(out_well, vdda) / rs_p;
        I(outb, outb_well) <+ junction(V(outb, outb_well), isd_p, nd_p, isr_p, nr_p, phit);
        I(outb_well, vdda) <+ V(outb_well, vdda) / rs_p;
        I(gnda, out_bulk) <+ junction(V(gnda, out_bulk), isd_n, nd_n, isr_n, nr_n, phit);
        I(out_bulk, out) <+ V(out_bulk, out) / rs_n;
        I(gnda, outb_bulk) <+ junction(V(gnda, outb_bulk), isd_n, nd_n, isr_n, nr_n, phit);
        I(outb_bulk, outb) <+ V(outb_bulk, outb) / rs_n;

        // input junctions, off unless VDDD falls below GNDD
        I(inb, inb_well) <+ junction(V(inb, inb_well), isd_dp, nd_dp, isr_dp, nr_dp, phit);
        I(inb_well, vddd) <+ V(inb_well, vddd) / rs_dp;
        I(gndd, inb_bulk) <+ junction(V(gndd, inb_bulk), isd_dn, nd_dn, isr_dn, nr_dn, phit);
        I(inb_bulk, inb) <+ V(inb_bulk, inb) / rs_dn;

        // node loads
        I(out, gnda) <+ (1.0 - (1.0 - high) * couple) * c_out * ddt(V(out, gnda)) + goff * V(out, gnda);
        I(out, vdda) <+ (1.0 - high) * couple * c_out * ddt(V(out, vdda));
        I(outb, gnda) <+ (1.0 - high * couple) * c_outb * ddt(V(outb, gnda)) + goff * V(outb, gnda);
        I(outb, vdda) <+ high * couple * c_outb * ddt(V(outb, vdda));
    end
endmodule
