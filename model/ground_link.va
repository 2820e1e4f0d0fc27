// Ground link between GNDA (a) and GNDD (b), as its two strings of diode-connected PMOS.

`include "constants.vams"
`include "disciplines.vams"

// exp(x) that turns linear above 80, so Newton steps far from the solution stay finite
`define EXPLIM(x) ((x) < 80.0 ? exp(x) : exp(80.0) * ((x) - 79.0))

module ground_link_va(a, b);
    inout a, b;
    electrical a, b;
    electrical junction_a, junction_b;

    // channel string, two diode-connected PMOS in series (link DC I-V, the leakage decades)
    parameter real beta = 0.1 from (0:inf);
    parameter real vto = 0.6;
    parameter real slope = 1.4 from [1:inf);
    parameter real theta = 0.0 from [0:inf);

    // junction string, two p+ to n-well junctions in series and their drain resistance
    // (link DC I-V above about 1 V)
    parameter real isd = 1e-15 from (0:inf);
    parameter real nd = 1.0 from (0:inf);
    parameter real isr = 1e-12 from [0:inf);
    parameter real nr = 2.0 from (0:inf);
    parameter real rs = 2.0 from (0:inf);

    // small-signal capacitance of the link, charge-averaged over +-4 V (link AC runs)
    parameter real c = 100e-12 from [0:inf);

    // the corner's temperature, so that the card alone fixes the thermal voltage
    parameter real tfit = 27.0 from (-273.15:inf);

    real phit, va, vb;

    // one diode-connected PMOS with x across it
    analog function real channel;
        input x, beta, vto, slope, theta, phit;
        real x, beta, vto, slope, theta, phit;
        real arg, soft, overdrive;
        begin
            arg = (x - vto) / (2.0 * slope * phit);
            soft = arg > 30.0 ? arg + ln(1.0 + exp(-arg)) : ln(1.0 + exp(arg));
            overdrive = 2.0 * slope * phit * soft;
            channel = beta / (2.0 * slope) * overdrive * overdrive / (1.0 + theta * overdrive)
                      * tanh(x / (2.0 * phit));
        end
    endfunction

    // two junctions in series with v across the pair
    analog function real junctions;
        input v, isd, nd, isr, nr, phit;
        real v, isd, nd, isr, nr, phit;
        begin
            junctions = isd * (`EXPLIM(v / (2.0 * nd * phit)) - 1.0)
                        + isr * (`EXPLIM(v / (2.0 * nr * phit)) - 1.0);
        end
    endfunction

    analog begin
        phit = `P_K * (tfit + `P_CELSIUS0) / `P_Q;
        va = V(a, b) / 2.0;
        vb = V(b, a) / 2.0;

        // string A: channels when a is above b, junctions when b is above a
        I(a, b) <+ channel(va, beta, vto, slope, theta, phit);
        I(b, junction_a) <+ junctions(V(b, junction_a), isd, nd, isr, nr, phit);
        I(junction_a, a) <+ V(junction_a, a) / rs;

        // string B, the mirror of A
        I(b, a) <+ channel(vb, beta, vto, slope, theta, phit);
        I(a, junction_b) <+ junctions(V(a, junction_b), isd, nd, isr, nr, phit);
        I(junction_b, b) <+ V(junction_b, b) / rs;

        I(a, b) <+ c * ddt(V(a, b));
    end
endmodule
