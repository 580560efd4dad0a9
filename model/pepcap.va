// -----------------------------------------------------------------------------
// pepcap.va    Pepcap channel model for system planning
// -----------------------------------------------------------------------------
// Continuous-time only, because OpenVAF compiles no event or delay operator.
// The microphone is an external capacitor on MIC, as on the macro.

`include "constants.vams"
`include "disciplines.vams"

module pepcap_model(mic, out, vdd, vss);
    inout mic, out, vdd, vss;
    electrical mic, out, vdd, vss;
    electrical inp, stage, lin, servo;

    // ---------------------------------------------------------------- trim
    parameter integer code = 7 from [0:15];

    // ---------------------------------------------------------------- feedback array
    // Cf(code) = cf0 + code cf_step, the line through codes 0 and 15
    parameter real cf0     = 500e-15 from (0:inf);
    parameter real cf_step = 15.6e-15 from [0:inf);
    // array units left on VSS, which load MIC: cg0 + code cg_step
    parameter real cg0     = 250e-15 from [0:inf);
    parameter real cg_step = -15.6e-15;
    parameter real cz      = 280e-15 from [0:inf);

    // ---------------------------------------------------------------- input node
    parameter real cin  = 1.0e-12 from [0:inf);
    parameter real gpr  = 1.0e-14 from [0:inf);
    parameter real kref = 0.35 from (0:1);

    // ---------------------------------------------------------------- OTA with 2 pF
    parameter real a0  = 1.0e4 from (0:inf);
    parameter real fp1 = 500 from (0:inf);
    parameter real fp2 = 20e6 from (0:inf);

    // ---------------------------------------------------------------- servo
    parameter real gms = 5e-9 from (0:inf);
    parameter real cs  = 96e-12 from (0:inf);

    // ---------------------------------------------------------------- noise
    // input-referred densities through the microphone capacitance cmic (V^2/Hz)
    // S(f) = sw + kf / f + k2 / f^2
    parameter real cmic = 1.2e-12 from (0:inf);
    parameter real sw   = 1e-15 from [0:inf);
    parameter real kf   = 1e-13 from [0:inf);
    parameter real k2   = 0 from [0:inf);

    // ---------------------------------------------------------------- output
    // out = mid + y + a3 y^3, with y the linear output about mid-supply
    parameter real a3 = 0;

    real cf, cg, ctot, refer, mid, y;

    analog begin
        cf    = cf0 + code * cf_step;
        cg    = cg0 + code * cg_step;
        ctot  = cmic + cf + cg + cz + cin;
        // the OTA's input noise reaches the source scaled by ctot / cmic
        refer = (cmic / ctot) * (cmic / ctot);
        mid   = 0.5 * (V(vdd) + V(vss));

        // ---------------------------------------------------------------- input node
        I(mic)       <+ ddt((cin + cg) * V(mic, vss));
        I(mic, lin)  <+ ddt(cf * V(mic, lin));
        I(mic, servo) <+ gpr * V(mic, servo) + ddt(cz * V(mic, servo));
        // pseudo-resistor and junction noise, white as a current, 1/f^2 at the source
        I(mic, vss)  <+ white_noise(k2 * pow(`M_TWO_PI * cmic, 2), "input");

        // ---------------------------------------------------------------- OTA
        V(inp)   <+ V(vss) + kref * V(vdd, vss)
                  + white_noise(sw * refer, "ota") + flicker_noise(kf * refer, 1, "ota_flicker");
        I(stage) <+ V(stage) - a0 * V(inp, mic) + ddt(V(stage)) / (`M_TWO_PI * fp1);
        I(lin)   <+ V(lin) - mid - V(stage) + ddt(V(lin)) / (`M_TWO_PI * fp2);

        // ---------------------------------------------------------------- servo
        // SERVO rises with OUT and integrates on its own capacitance
        I(servo) <+ -gms * (V(lin) - mid) + ddt(cs * V(servo, vss));

        // ---------------------------------------------------------------- output
        y = V(lin) - mid;
        V(out)   <+ mid + y + a3 * y * y * y;
    end
endmodule
