// Complex-envelope model of the beckonlock PA: tank envelope, switch array and power oscillator.
`include "disciplines.vams"
`include "constants.vams"

module pa_env(a7, a6, a5, a4, a3, a2, a1, a0, phase, en, i_out, q_out);
    input a7, a6, a5, a4, a3, a2, a1, a0, phase, en;
    output i_out, q_out;
    electrical a7, a6, a5, a4, a3, a2, a1, a0, phase, en, i_out, q_out;
    electrical wr, wi;

    // ARRAY: each bit's output with its units' cascodes saturated, and its segment's phase
    parameter real amp0 = 0.0;
    parameter real amp1 = 0.0;
    parameter real amp2 = 0.0;
    parameter real amp3 = 0.0;
    parameter real amp4 = 0.0;
    parameter real amp5 = 0.0;
    parameter real phase0 = 0.0;    // rad, drive to output
    parameter real phase1 = 0.0;
    parameter real phase2 = 0.0;
    parameter real phase3 = 0.0;
    parameter real phase4 = 0.0;
    parameter real phase5 = 0.0;

    // POWER OSCILLATOR: output current at tail levels 01, 10 and 11, and its phase against the envelope
    parameter real po1 = 0.0;
    parameter real po2 = 0.0;
    parameter real po3 = 0.0;
    parameter real po_phase1 = 0.0; // rad
    parameter real po_phase2 = 0.0;
    parameter real po_phase3 = 0.0;

    // DRAIN CLAMP AND TANK
    parameter real vclamp = 1.0 from (0:inf);   // pi VDD at the output
    parameter real vknee = 0.1 from (0:inf);    // on-resistance times saturation current, at the output
    parameter real vmin = 1e-3 from (0:inf);    // limiter floor
    parameter real detune = 0.0;                // 2 Q delta with every switch off
    parameter real detune_unit = 0.0;           // added by each unit's switch capacitance
    parameter real tau = 1e-9 from (0:inf);
    parameter real vlogic = 0.9;                // word and EN threshold
    parameter real vspread = 0.05 from (0:inf);

    real b0, b1, b2, b3, b4, b5, b6, b7, enable, psi;
    real drive_re, drive_im, detuning, gain_re, gain_im, mag, limit, headroom, clamp;
    real total_re, total_im;

    analog begin
        // INPUTS
        b0 = 0.5 * (1 + tanh((V(a0) - vlogic) / vspread));
        b1 = 0.5 * (1 + tanh((V(a1) - vlogic) / vspread));
        b2 = 0.5 * (1 + tanh((V(a2) - vlogic) / vspread));
        b3 = 0.5 * (1 + tanh((V(a3) - vlogic) / vspread));
        b4 = 0.5 * (1 + tanh((V(a4) - vlogic) / vspread));
        b5 = 0.5 * (1 + tanh((V(a5) - vlogic) / vspread));
        b6 = 0.5 * (1 + tanh((V(a6) - vlogic) / vspread));
        b7 = 0.5 * (1 + tanh((V(a7) - vlogic) / vspread));
        enable = 0.5 * (1 + tanh((V(en) - vlogic) / vspread));
        psi = V(phase);

        // ARRAY CURRENT AND DETUNING
        drive_re = b0 * amp0 * cos(psi + phase0) + b1 * amp1 * cos(psi + phase1) + b2 * amp2 * cos(psi + phase2)
                 + b3 * amp3 * cos(psi + phase3) + b4 * amp4 * cos(psi + phase4) + b5 * amp5 * cos(psi + phase5);
        drive_im = b0 * amp0 * sin(psi + phase0) + b1 * amp1 * sin(psi + phase1) + b2 * amp2 * sin(psi + phase2)
                 + b3 * amp3 * sin(psi + phase3) + b4 * amp4 * sin(psi + phase4) + b5 * amp5 * sin(psi + phase5);
        detuning = detune + detune_unit * (b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4 + 32 * b5);

        // PO CURRENT
        // It follows the envelope's own phase through the limiter V / sqrt(|V|^2 + vmin^2), which stays
        // finite at V = 0.
        gain_re = b6 * (1 - b7) * po1 * cos(po_phase1) + b7 * (1 - b6) * po2 * cos(po_phase2) + b7 * b6 * po3 * cos(po_phase3);
        gain_im = b6 * (1 - b7) * po1 * sin(po_phase1) + b7 * (1 - b6) * po2 * sin(po_phase2) + b7 * b6 * po3 * sin(po_phase3);
        // |V| is rounded off a millionth of vclamp above zero, where its slope is undefined
        mag = sqrt(V(wr) * V(wr) + V(wi) * V(wi) + 1e-12 * vclamp * vclamp);
        limit = 1 / sqrt(mag * mag + vmin * vmin);

        // ONE DRAIN CLAMP
        // Every unit and the PO share the drains, so their sum saturates as the swing nears vclamp:
        // saturation current far below it, on-resistance within a knee of it.
        headroom = vclamp - mag;
        clamp = headroom / sqrt(headroom * headroom + vknee * vknee);
        total_re = enable * clamp * (drive_re + (gain_re * V(wr) - gain_im * V(wi)) * limit);
        total_im = enable * clamp * (drive_im + (gain_re * V(wi) + gain_im * V(wr)) * limit);

        // TANK ENVELOPE
        // tau dV/dt = I - (1 - j detuning) V
        I(wr) <+ tau * ddt(V(wr)) + V(wr) + detuning * V(wi) - total_re;
        I(wi) <+ tau * ddt(V(wi)) + V(wi) - detuning * V(wr) - total_im;

        V(i_out) <+ V(wr);
        V(q_out) <+ V(wi);
    end
endmodule
