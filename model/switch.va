// ----------------------------------------------------------------------------
// switch.va   Passive switch: Ron on, Coff off, junctions, gate network
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module badsel_switch(d, g, s, b, ctl);
    inout d, g, s, b, ctl;
    electrical d, g, s, b, ctl;
    electrical bulk;

    // channel
    parameter real ron    = 5.0     from (0:inf);
    parameter real coff   = 0.0;

    // junctions to the body, off and on
    parameter real cjdoff = 30e-15  from [0:inf);
    parameter real cjsoff = 30e-15  from [0:inf);
    parameter real cjdon  = 30e-15  from [0:inf);
    parameter real cjson  = 30e-15  from [0:inf);

    // substrate under the ring, shared by both junctions
    parameter real rbulkoff = 40.0  from (0:inf);
    parameter real rbulkon  = 40.0  from (0:inf);

    // gate network
    parameter real cgoff  = 100e-15 from [0:inf);
    parameter real cgon   = 200e-15 from [0:inf);
    parameter real cgboff = 10e-15  from [0:inf);
    parameter real cgbon  = 1e-15   from [0:inf);
    parameter real rg     = 15e3    from (0:inf);

    // state
    parameter real von    = 0.45;
    parameter real vwidth = 0.04    from (0:inf);

    real on, cg, cgb, cjdrain, cjsource, rbulk;

    analog begin
        // The state follows the gate above the body, because the diffusions
        // sit at 0 V DC. A smooth step, since OpenVAF has no event functions.
        on = 0.5 * (1 + tanh((V(g, b) - von) / vwidth));

        cg       = cgoff  + on * (cgon  - cgoff);
        cgb      = cgboff + on * (cgbon - cgboff);
        cjdrain  = cjdoff + on * (cjdon - cjdoff);
        cjsource = cjsoff + on * (cjson - cjsoff);
        rbulk    = rbulkoff + on * (rbulkon - rbulkoff);

        // Off, drain and source couple mostly through the floating gate, so
        // coff is the residue beside it, near zero and of either sign.
        I(d, s) <+ on * V(d, s) / ron;
        I(d, s) <+ ddt((1 - on) * coff * V(d, s));

        // Both junctions return through one substrate resistance, because
        // the RF card puts them on a common bulk node inside the ring. An on
        // channel adds a few femtofarads a side.
        I(d, bulk) <+ ddt(cjdrain * V(d, bulk));
        I(s, bulk) <+ ddt(cjsource * V(s, bulk));
        I(bulk, b) <+ V(bulk, b) / rbulk;

        // gate
        I(g, d)   <+ ddt(0.5 * cg * V(g, d));
        I(g, s)   <+ ddt(0.5 * cg * V(g, s));
        I(g, b)   <+ ddt(cgb * V(g, b));
        I(ctl, g) <+ V(ctl, g) / rg;
    end
endmodule
