// Aalsig behavioural model

`include "constants.vams"
`include "disciplines.vams"

module aalsig_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical input_flux, tank, tank_flux, output_flux;

    // input admittance: gin + j w cin + 1 / (j w lin), with lin_inv = 1 / lin
    parameter real gin = 20m from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real lin_inv = 0 from [0:inf);

    // transconductance: cubic term, then a soft limit
    parameter real c3 = 0;
    parameter real vlim = 10 from (0:inf);
    parameter real gm = 0.1 from (0:inf);

    // band response: one resonance between input and output
    parameter real fres = 4e9 from (0:inf);
    parameter real qres = 1 from (0:inf);

    // output admittance: gout + j w cout + 1 / (j w lout)
    parameter real gout = 5m from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real lout_inv = 0 from [0:inf);

    // noise current densities (A^2/Hz): white at each port, and the input coil's loss,
    // which falls as 1/f^2 and is given at fnoise
    parameter real in_psd = 0 from [0:inf);
    parameter real coil_psd = 0 from [0:inf);
    parameter real out_psd = 0 from [0:inf);
    parameter real fnoise = 4e9 from (0:inf);

    // The flux nodes hold a coil's current times 1/gnorm, on a time scale of tnorm.
    localparam real gnorm = 20m;
    localparam real tnorm = 1n;
    localparam real gleak = 1e-12;

    real x, xpeak, z, u, wres;

    analog begin
        wres = `M_TWO_PI * fres;

        // input port
        I(rfin) <+ gin * V(rfin) + ddt(cin * V(rfin)) + gnorm * V(input_flux);
        I(input_flux) <+ tnorm * ddt(V(input_flux)) - tnorm * lin_inv / gnorm * V(rfin) + gleak * V(input_flux);
        I(rfin) <+ white_noise(in_psd, "input");
        I(rfin) <+ flicker_noise(coil_psd * fnoise * fnoise, 2, "coil");

        // cubic, held at its peak beyond it
        x = V(rfin);
        if (c3 < 0) begin
            xpeak = 1 / sqrt(-3 * c3);
            if (x > xpeak)
                z = 2 * xpeak / 3;
            else if (x < -xpeak)
                z = -2 * xpeak / 3;
            else
                z = x + c3 * x * x * x;
        end else
            z = x + c3 * x * x * x;
        u = vlim * tanh(z / vlim);

        // resonance, unit gain at fres
        I(tank) <+ V(tank) - u + qres / wres * ddt(V(tank)) + V(tank_flux);
        I(tank_flux) <+ ddt(V(tank_flux)) / (qres * wres) - V(tank) + gleak * V(tank_flux);

        // output port
        I(rfout) <+ -gm * V(tank) + gout * V(rfout) + ddt(cout * V(rfout)) + gnorm * V(output_flux);
        I(output_flux) <+ tnorm * ddt(V(output_flux)) - tnorm * lout_inv / gnorm * V(rfout) + gleak * V(output_flux);
        I(rfout) <+ white_noise(out_psd, "output");
    end
endmodule
