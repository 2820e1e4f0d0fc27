// esd_detector: the RC transient detector of the VDDA clamp
`include "disciplines.vams"

module esd_detector_va(vdda, det, gnda);
    inout vdda, det, gnda;
    electrical vdda, det, gnda;

    // r and c from the decay of the current of the extracted core after a small supply step
    parameter real r = 150e3 from (0:inf);
    parameter real c = 10e-12 from (0:inf);

    analog begin
        I(vdda, det) <+ V(vdda, det) / r;
        I(det, gnda) <+ c * ddt(V(det, gnda));
    end
endmodule
