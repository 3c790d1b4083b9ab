// ----------------------------------------------------------------------------
// switch.va   Passive switch on the nodes of the kit's RF card
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module badsel_switch(d, g, s, b, ctl);
    inout d, g, s, b, ctl;
    electrical d, g, s, b, ctl;
    electrical gp, bd, bs, bi, bp;

    // channel
    parameter real ron    = 5.0     from (0:inf);
    parameter real con    = 0.0;
    parameter real coff   = 0.0;

    // junctions and the channel's own charge to the bulk
    parameter real cjd    = 30e-15  from [0:inf);
    parameter real cjs    = 30e-15  from [0:inf);
    parameter real cbdon  = 2e-15;
    parameter real cbson  = 2e-15;

    // bulk network inside the ring
    parameter real rjund  = 65.0    from (0:inf);
    parameter real rjuns  = 65.0    from (0:inf);
    parameter real rbulk  = 200.0   from (0:inf);
    parameter real rwell  = 200.0   from (0:inf);

    // gate network
    parameter real cgoff  = 100e-15 from [0:inf);
    parameter real cgon   = 200e-15 from [0:inf);
    parameter real cgboff = 10e-15;
    parameter real cgbon  = 1e-15;
    parameter real rgate  = 70.0    from (0:inf);
    parameter real rg     = 15e3    from (0:inf);
    parameter real crgoff = 0.0     from [0:inf);
    parameter real crgon  = 0.0     from [0:inf);
    parameter real crcoff = 0.0     from [0:inf);
    parameter real crcon  = 0.0     from [0:inf);

    // state
    parameter real von    = 0.45;
    parameter real vwidth = 0.04    from (0:inf);

    real on, cg, cgb, crg, crc;

    analog begin
        // The state follows the gate above the body, because the diffusions
        // sit at 0 V DC. A smooth step, since OpenVAF has no event functions.
        on = 0.5 * (1 + tanh((V(g, b) - von) / vwidth));

        cg  = cgoff  + on * (cgon  - cgoff);
        cgb = cgboff + on * (cgbon - cgboff);
        crg = crgoff + on * (crgon - crgoff);
        crc = crcoff + on * (crcon - crcoff);

        // Off, drain and source couple mostly through the floating gate, so
        // coff is the residue beside it. On, con stands for the channel's
        // spread under the gate. Both are small and of either sign.
        I(d, s) <+ on * V(d, s) / ron;
        I(d, s) <+ ddt(((1 - on) * coff + on * con) * V(d, s));

        // junctions, each behind its own resistance to the inner bulk node
        I(d, bd)  <+ ddt(cjd * V(d, bd));
        I(s, bs)  <+ ddt(cjs * V(s, bs));
        I(bd, bi) <+ V(bd, bi) / rjund;
        I(bs, bi) <+ V(bs, bi) / rjuns;

        // channel bulk under the gate, then the well to the ring
        I(d, bp)  <+ ddt(on * cbdon * V(d, bp));
        I(s, bp)  <+ ddt(on * cbson * V(s, bp));
        I(bp, bi) <+ V(bp, bi) / rbulk;
        I(bi, b)  <+ V(bi, b) / rwell;

        // gate
        I(gp, d)  <+ ddt(0.5 * cg * V(gp, d));
        I(gp, s)  <+ ddt(0.5 * cg * V(gp, s));
        I(gp, bp) <+ ddt(cgb * V(gp, bp));
        I(g, gp)  <+ V(g, gp) / rgate;
        I(ctl, g) <+ V(ctl, g) / rg;

        // gate resistor's charge to the body at each end
        I(g, b)   <+ ddt(crg * V(g, b));
        I(ctl, b) <+ ddt(crc * V(ctl, b));
    end
endmodule
