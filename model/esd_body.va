// esd_body: Mb's current into the array's spreading resistance
`include "disciplines.vams"

module esd_body_va(vdda, on, body, gnda);
    inout vdda, on, body, gnda;
    electrical vdda, on, body, gnda;

    // Mb, on with the chain, from the driver with body forced
    parameter real bb = 2.5e-4 from [0:inf);
    parameter real ab = 1.4 from (0:inf);
    parameter real vtb = 0.9;
    parameter real sb = 0.5 from (0:inf);
    parameter real vs = 0.05 from (0:inf);
    // spreading resistance, from the array with body forced below the junctions' knee
    parameter real rsub = 4370 from (0:inf);

    real vp;

    analog begin
        vp = max(V(vdda, gnda) - vtb, 0) + vs * ln(1 + exp(-abs(V(vdda, gnda) - vtb) / vs));
        I(vdda, body) <+ V(on, gnda) * bb * pow(vp, ab) * tanh(V(vdda, body) / (sb * vp + vs));
        I(body, gnda) <+ V(body, gnda) / rsub;
    end
endmodule
