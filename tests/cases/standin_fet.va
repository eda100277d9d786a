`include "disciplines.vams"

// The gate-source voltage stands in for the saturation voltage, so a bench can set it directly.
module standin_fet(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;
    parameter real gds = 1e-4 from (0:inf);
    (* desc = "drain current", units = "A" *) real ids;
    (* desc = "drain-source voltage", units = "V" *) real vds;
    (* desc = "saturation voltage", units = "V" *) real vdss;

    analog begin
        vds = V(d, s);
        vdss = V(g, s);
        ids = gds*vds;
        I(d, s) <+ ids;
    end
endmodule
