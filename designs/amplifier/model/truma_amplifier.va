`include "constants.vams"
`include "disciplines.vams"

// behavioural model of truma_amplifier; its parameters for each corner come from the last sign-off, written
// into truma_amplifier.spice by parameters.py
module truma_amplifier_va(vdd, vss, iref, vcm, pd, in, out, h, g5, g7, pcascode, ncascode);
inout vdd, vss, iref, vcm, pd, in, out, h, g5, g7, pcascode, ncascode;
electrical vdd, vss, iref, vcm, pd, in, out, h, g5, g7, pcascode, ncascode;
electrical ramp, first, second;

// input resistance at 1 MHz (Ohm), current gain at 100 kHz, -3 dB bandwidth (Hz)
(*type="instance"*) parameter real rin = 700 from (0:inf);
(*type="instance"*) parameter real gain = 1.0 from (0:inf);
(*type="instance"*) parameter real bandwidth = 100e6 from (0:inf);
// output resistance (Ohm) and the output current with no input and out at vcm (A)
(*type="instance"*) parameter real rout = 300e3 from (0:inf);
(*type="instance"*) parameter real quiescent = 0.0;
// supply currents on and in power-down (A), and the start-up time after pd falls (s)
(*type="instance"*) parameter real supply_on = 200e-6 from [0:inf);
(*type="instance"*) parameter real supply_pd = 1e-9 from [0:inf);
(*type="instance"*) parameter real startup = 300e-9 from (0:inf);
// gate voltages shown on the probe pins once the bias has started
(*type="instance"*) parameter real gate_p = 0.6;
(*type="instance"*) parameter real gate_n = 0.6;
(*type="instance"*) parameter real cascode_p = 1.0;
(*type="instance"*) parameter real cascode_n = 1.0;

// the start-up is a ramp of time constant startup that enables the block where it crosses 1 - 1/e, sharply,
// because OpenVAF takes transition() as a plain value with no delay
real width;
real on, enable, switch_on, sensed, pole, reference_voltage;

analog begin
    width = 1e-3;
    on = V(pd, vss) < 0.5 * V(vdd, vss) ? 1.0 : 0.0;
    // ramp: 0 in power-down, rising as 1 - exp(-t / startup) after the release
    I(ramp) <+ V(ramp) - on;
    I(ramp) <+ ddt(startup * V(ramp));
    enable = 0.5 * (1 + tanh((V(ramp) - (1 - exp(-1.0))) / width));
    // the sensed switch follows pd at once; the loop behind it holds in near vcm
    switch_on = 0.5 * (1 + tanh((0.5 * V(vdd, vss) - V(pd, vss)) / 0.05));
    sensed = switch_on * V(in, vcm) / rin;
    I(in, vcm) <+ sensed + 1e-12 * V(in, vcm);
    // the pin stops near vdd when the switch is open, as the switch's drain junction does
    I(in, vdd) <+ 1e-15 * (limexp(V(in, vdd) / $vt) - 1);
    // two equal poles give the bandwidth: f3db = fp sqrt(sqrt(2) - 1)
    pole = bandwidth / sqrt(sqrt(2.0) - 1);
    I(first) <+ V(first) - sensed * 1e6;
    I(first) <+ ddt(V(first)) / (`M_TWO_PI * pole);
    I(second) <+ V(second) - V(first);
    I(second) <+ ddt(V(second)) / (`M_TWO_PI * pole);
    // current into out: the gain times the sensed, the quiescent current and the output resistance to vcm
    I(out, vss) <+ enable * (gain * V(second) * 1e-6 + quiescent);
    I(out, vcm) <+ enable * V(out, vcm) / rout + 1e-12 * V(out, vcm);
    // supply, and the reference pin held about a VGS above vss, open in power-down as the reference switch is
    I(vdd, vss) <+ supply_pd + enable * (supply_on - supply_pd);
    I(iref, vss) <+ switch_on * V(iref, vss) / 60e3 + 1e-12 * V(iref, vss);
    // probe pins
    reference_voltage = V(vdd, vss);
    I(h, vss) <+ (V(h, vss) - enable * reference_voltage) / 1e3;
    I(g5, vss) <+ (V(g5, vss) - enable * (reference_voltage - gate_p)) / 1e3;
    I(g7, vss) <+ (V(g7, vss) - enable * gate_n) / 1e3;
    I(pcascode, vss) <+ (V(pcascode, vss) - enable * (reference_voltage - cascode_p)) / 1e3;
    I(ncascode, vss) <+ (V(ncascode, vss) - enable * cascode_n) / 1e3;
end
endmodule
