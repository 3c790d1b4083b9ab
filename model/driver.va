// ----------------------------------------------------------------------------
// driver.va   Control inverter: smooth logic level behind its resistance
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module badsel_driver(a, y, vdd, vss);
    input a;
    output y;
    inout vdd, vss;
    electrical a, y, vdd, vss;

    parameter real rout   = 1e3  from (0:inf);
    parameter real vwidth = 0.04 from (0:inf);

    real level;

    analog begin
        level = 0.5 * V(vdd, vss) * (1 - tanh((V(a, vss) - 0.5 * V(vdd, vss)) / vwidth));
        I(y, vss) <+ (V(y, vss) - level) / rout;
    end
endmodule
