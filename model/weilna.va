// Weilna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module weilna_model(rf_in, rf_out, mix_out, vss);
    inout rf_in, rf_out, mix_out, vss;
    electrical rf_in, rf_out, mix_out, vss;
    electrical port, coil, gate;

    // input match, series
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 10n from (0:inf);
    parameter real c_in = 0.5p from (0:inf);

    // transconductance and its cubic term (1/V^2, positive for gain expansion)
    parameter real gm = 20m from [0:inf);
    parameter real a3 = 0;

    // output tank, parallel, and the capacitive tap to rf_out
    parameter real r_tank = 500 from (0:inf);
    parameter real l_tank = 8n from (0:inf);
    parameter real c_tank = 0.5p from [0:inf);
    parameter real c1 = 325f from (0:inf);
    parameter real c2 = 450f from [0:inf);

    // input-referred noise, V/sqrt(Hz) in series and A/sqrt(Hz) in shunt
    parameter real en = 0 from [0:inf);
    parameter real in = 0 from [0:inf);

    branch (mix_out, vss) tank_coil;

    real v;

    analog begin
        // input-referred noise sources
        V(rf_in, port) <+ white_noise(en * en, "en");
        I(port, vss) <+ white_noise(in * in, "in");

        // series R, L and C of the match
        I(port, coil) <+ V(port, coil) / r_in;
        V(coil, gate) <+ l_in * ddt(I(coil, gate));
        I(gate, vss) <+ c_in * ddt(V(gate, vss));

        // drain current into the tank
        v = V(gate, vss);
        I(mix_out, vss) <+ gm * (v + a3 * v * v * v);

        // tank
        I(mix_out, vss) <+ V(mix_out, vss) / r_tank + c_tank * ddt(V(mix_out, vss));
        V(tank_coil) <+ l_tank * ddt(I(tank_coil));

        // tap
        I(mix_out, rf_out) <+ c1 * ddt(V(mix_out, rf_out));
        I(rf_out, vss) <+ c2 * ddt(V(rf_out, vss));
    end
endmodule
