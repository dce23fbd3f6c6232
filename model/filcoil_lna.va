// filcoil-lna small-signal model

`include "constants.vams"
`include "disciplines.vams"

module filcoil_lna(rfin, rfout, tank, gnd);
    inout rfin, rfout, tank, gnd;
    electrical rfin, rfout, tank, gnd;
    electrical port_in, series, gate, buffer, buffer_r, noise_u, noise_i, noise_out;
    branch (tank, gnd) tank_coil;

    // port_in match
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 7.0e-9 from (0:inf);
    parameter real c_in = 0.6e-12 from (0:inf);

    // stage and tank
    parameter real gm = 0.1;
    parameter real r_tank = 500 from (0:inf);
    parameter real l_tank = 4.0e-9 from (0:inf);
    parameter real c_tank = 1.0e-12 from (0:inf);

    // test buffer
    parameter real a_buffer = 0.5;
    parameter real r_out = 50 from (0:inf);
    parameter real c_out = 7.0e-12 from (0:inf);

    // port_in-referred noise, en = eu + (r_cor + j x_cor) in, x_cor at f_cor
    parameter real s_u = 0 from [0:inf);
    parameter real s_i = 0 from [0:inf);
    parameter real r_cor = 0;
    parameter real x_cor = 0;
    parameter real f_cor = 2.44e9 from (0:inf);
    parameter real s_out = 0 from [0:inf);

    analog begin
        // noise carriers, one ohm each
        I(noise_u, gnd) <+ V(noise_u, gnd);
        I(noise_u, gnd) <+ white_noise(s_u, "input_voltage");
        I(noise_i, gnd) <+ V(noise_i, gnd);
        I(noise_i, gnd) <+ white_noise(s_i, "input_current");
        I(noise_out, gnd) <+ V(noise_out, gnd);
        I(noise_out, gnd) <+ white_noise(s_out, "buffer");

        // en in series with the input, in across the match
        V(rfin, port_in) <+ V(noise_u, gnd) + r_cor*V(noise_i, gnd)
                          + x_cor/(`M_TWO_PI*f_cor)*ddt(V(noise_i, gnd));
        I(port_in, gnd) <+ V(noise_i, gnd);

        // Zin = r_in + j w l_in + 1/(j w c_in)
        I(port_in, series) <+ V(port_in, series)/r_in;
        V(series, gate) <+ l_in*ddt(I(series, gate));
        I(gate, gnd) <+ c_in*ddt(V(gate, gnd));

        // i_tank = gm v_gate
        I(tank, gnd) <+ gm*V(gate, gnd);

        // tank: r_tank, l_tank and c_tank in parallel
        I(tank, gnd) <+ V(tank, gnd)/r_tank + c_tank*ddt(V(tank, gnd));
        V(tank_coil) <+ l_tank*ddt(I(tank_coil));

        // buffer: a_buffer v_tank behind r_out and c_out
        V(buffer, gnd) <+ a_buffer*V(tank, gnd) + V(noise_out, gnd);
        I(buffer, buffer_r) <+ V(buffer, buffer_r)/r_out;
        I(buffer_r, rfout) <+ c_out*ddt(V(buffer_r, rfout));
    end
endmodule
