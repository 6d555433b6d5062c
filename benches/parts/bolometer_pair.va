`include "constants.vams"
`include "disciplines.vams"

`define STEFAN_BOLTZMANN 5.670374419e-8
`define REFERENCE_TEMPERATURE 300.15

module bolometer_pair(vdet, bols, bola, vss, row);
    inout vdet, bols, bola, vss;
    input row;
    electrical vdet, bols, bola, vss, row;
    thermal scene, heat;

    parameter real r0 = 100e3 from (0:inf);
    parameter real tcr = -0.02;
    parameter real absorbance = 0.9 from [0:1];
    parameter real gth = 0.5e-7 from (0:inf);
    parameter real cth = 0.5e-9 from (0:inf);
    parameter real tscene = 0;
    parameter real area = 2.89e-10 from [0:inf);
    parameter real fnumber = 1 from (0:inf);
    parameter integer hold_r0 = 0 from [0:1];
    parameter integer noiseless = 0 from [0:1];

    (* desc = "temperature rise of the active bolometer", units = "K" *) real rise;
    (* desc = "scene part of the rise", units = "K" *) real scene_rise;
    (* desc = "self-heating part of the rise", units = "K" *) real heating_rise;
    (* desc = "active bolometer resistance", units = "Ohm" *) real active_resistance;
    (* desc = "blind bolometer resistance", units = "Ohm" *) real blind_resistance;
    (* desc = "absorbed scene power", units = "W" *) real scene_power;
    (* desc = "bias power in the active bolometer", units = "W" *) real bias_power;

    real die, active, hold, noise_scale;

    // 1 W/K against 50 nW/K clears the heating state within a nanosecond and leaves
    // it at 1 ppm of the free self-heating while row is high
    localparam real clear_conductance = 1.0;

    analog begin
        die = $temperature;
        scene_rise = Temp(scene);
        heating_rise = Temp(heat);
        rise = scene_rise + heating_rise;
        active = die + rise;

        // resistances
        if (hold_r0) begin
            blind_resistance = r0;
            active_resistance = r0;
        end else begin
            blind_resistance = r0 * exp(tcr * (die - `REFERENCE_TEMPERATURE));
            active_resistance = r0 * exp(tcr * (active - `REFERENCE_TEMPERATURE));
        end

        // scene and bias power
        if (tscene > 0)
            scene_power = absorbance * area * `STEFAN_BOLTZMANN
                * (pow(tscene, 4) - pow(die, 4)) / (4 * fnumber * fnumber + 1);
        else
            scene_power = 0;
        bias_power = V(bola, vss) * V(bola, vss) / active_resistance;

        // electrical branches
        noise_scale = noiseless ? 0 : 1;
        I(vdet, bols) <+ V(vdet, bols) / blind_resistance;
        I(vdet, bols) <+ white_noise(noise_scale * 4 * `P_K * die / blind_resistance, "blind");
        I(bola, vss) <+ V(bola, vss) / active_resistance;
        I(bola, vss) <+ white_noise(noise_scale * 4 * `P_K * active / active_resistance, "active");

        // thermal nodes
        hold = 0.5 * (1 + tanh((V(row) - 0.5) / 0.02));
        Pwr(scene) <+ gth * Temp(scene) + cth * ddt(Temp(scene)) - scene_power;
        Pwr(heat) <+ (gth + hold * clear_conductance) * Temp(heat) + cth * ddt(Temp(heat))
            - bias_power;
    end
endmodule
