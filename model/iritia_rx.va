// Behavioural model of the iritia receive channel, written as its feedback loop.
`include "constants.vams"
`include "disciplines.vams"

module iritia_rx(avdd, avss, vpd, inp, inn, outp, outn, rt0, rt1, ct0, ct1, bias_on, hold, fast);
    inout avdd, avss, vpd, inp, inn, outp, outn;
    input rt0, rt1, ct0, ct1, bias_on, hold, fast;
    electrical avdd, avss, vpd, inp, inn, outp, outn, rt0, rt1, ct0, ct1, bias_on, hold, fast;

    electrical gp, gn;          // OTA gates, behind the input noise
    electrical xd;              // differential drive after the OTA's second pole
    electrical jp, jn;          // T-network junctions
    electrical kp, kn;          // between RT and CT
    electrical sump;            // servo reference input
    electrical integ;           // servo integrating capacitor's voltage
    electrical gatep, gaten;    // sink gates
    electrical srcp, srcn;      // sink sources
    electrical enable;          // bias state, 0 to 1

    // OTA
    parameter real gm = 2.3e-3 from (0:inf);           // transconductance of one input device
    parameter real fp2 = 300e6 from (0:inf);           // second pole of the transconductance
    parameter real cin = 0.2e-12 from [0:inf);         // gate capacitance, each side
    parameter real cio = 0 from [0:inf);               // gate to same-side output
    parameter real gout = 2e-6 from [0:inf);           // output conductance, each side to the common mode
    parameter real rout = 128e3 from (0:inf);          // resistor across the outputs
    parameter real cout = 0.2e-12 from [0:inf);        // output capacitance, each side
    parameter real svw = 1e-17 from [0:inf);           // differential input noise, white, V^2/Hz
    parameter real kfv = 0 from [0:inf);               // differential input noise, flicker, V^2 at 1 Hz
    // start-up of the bias and core: the model bench takes the time to 63% of the
    // core's supply current after bias_on rises
    parameter real tau_core = 0.4e-6 from (0:inf);

    // COMMON MODE
    parameter real vcm_ratio = 0.56 from (0:1);        // output common mode over the supply
    // holds the output common mode only, so it is not characterised
    parameter real gcm = 1e-3 from (0:inf);

    // T-NETWORK
    parameter real rf1 = 21e3 from (0:inf);
    parameter real rf2 = 21e3 from (0:inf);
    parameter real cf1 = 48e-15 from [0:inf);          // lead across RF1
    parameter real cf2 = 25e-15 from [0:inf);          // lead across RF2
    parameter real cl0 = 0.3e-12 from [0:inf);         // code-0 lead across RF2
    parameter real cj0 = 10e-15 from (0:inf);          // shunt at J with every CT segment open
    // RT and CT of each peaking code, rt_RC and ct_RC for RT code R and CT code C
    parameter real rt_01 = 12e3 from (0:inf);
    parameter real rt_11 = 10e3 from (0:inf);
    parameter real rt_21 = 8e3 from (0:inf);
    parameter real rt_31 = 6.5e3 from (0:inf);
    parameter real rt_02 = 12e3 from (0:inf);
    parameter real rt_12 = 10e3 from (0:inf);
    parameter real rt_22 = 8e3 from (0:inf);
    parameter real rt_32 = 6.5e3 from (0:inf);
    parameter real rt_03 = 12e3 from (0:inf);
    parameter real rt_13 = 10e3 from (0:inf);
    parameter real rt_23 = 8e3 from (0:inf);
    parameter real rt_33 = 6.5e3 from (0:inf);
    parameter real ct_01 = 2.3e-12 from (0:inf);
    parameter real ct_11 = 2.3e-12 from (0:inf);
    parameter real ct_21 = 2.3e-12 from (0:inf);
    parameter real ct_31 = 2.3e-12 from (0:inf);
    parameter real ct_02 = 2.9e-12 from (0:inf);
    parameter real ct_12 = 2.9e-12 from (0:inf);
    parameter real ct_22 = 2.9e-12 from (0:inf);
    parameter real ct_32 = 2.9e-12 from (0:inf);
    parameter real ct_03 = 3.6e-12 from (0:inf);
    parameter real ct_13 = 3.6e-12 from (0:inf);
    parameter real ct_23 = 3.6e-12 from (0:inf);
    parameter real ct_33 = 3.6e-12 from (0:inf);

    // SERVO
    parameter real rin = 2.4e6 from (0:inf);           // integrator input resistor
    parameter real cint = 28e-12 from (0:inf);         // integrating capacitor
    parameter real cref = 28e-12 from (0:inf);         // reference input's capacitance, gates included
    parameter real kfast = 3 from [1:inf);             // input conductance ratio in fast acquire
    parameter real tau_gate = 5.4e-6 from (0:inf);     // sink-gate filter
    // sink law: ispec ln^2(1 + exp((vg - vs - vth) / (2 n Ut)))
    parameter real ispec_snk = 1e-6 from (0:inf);
    parameter real vth_snk = 0.45;
    parameter real n_snk = 1.4 from (0:inf);
    parameter real rsnk = 11e3 from (0:inf);           // sink degeneration
    parameter real vgaten = 0.6 from [0:inf);          // N sink gate, from its replica
    parameter real csnk = 0.1e-12 from [0:inf);        // sink drain capacitance on each input
    parameter real csrv = 0.02e-12 from [0:inf);       // servo input load on each output

    // INPUTS AND SUPPLY
    parameter real rtie = 2e3 from (0:inf);            // power-down tie of each input to vpd
    parameter real rvpd = 5e3 from (0:inf);
    parameter real cvpd = 40e-12 from (0:inf);
    parameter real cdummy = 4e-12 from [0:inf);        // dummy input, inn to vpd
    parameter real idd = 290e-6 from [0:inf);          // supply current with the bias on

    parameter real vlogic = 0.02 from (0:inf);         // width of the logic threshold

    real half, on, held, speed, rsel, csel, lead0, en;
    real vd, ids_p, ids_n, ut, four_kt, iin, vcm, vservo;
    integer rcode, ccode;

    analog begin
        half = 0.5 * V(avdd, avss);
        ut = `P_K * $temperature / `P_Q;
        four_kt = 4 * `P_K * $temperature;

        // CONTROLS
        on = 0.5 * (1 + tanh((V(bias_on, avss) - half) / vlogic));
        held = 0.5 * (1 + tanh((V(hold, avss) - half) / vlogic));
        speed = 1 + (kfast - 1) * 0.5 * (1 + tanh((V(fast, avss) - half) / vlogic));
        rcode = (V(rt1, avss) > half ? 2 : 0) + (V(rt0, avss) > half ? 1 : 0);
        ccode = (V(ct1, avss) > half ? 2 : 0) + (V(ct0, avss) > half ? 1 : 0);

        // BIAS START-UP
        I(enable, avss) <+ V(enable, avss) - on;
        I(enable, avss) <+ ddt(tau_core * V(enable, avss));
        en = V(enable, avss);

        // OTA
        // gm acts on the gates through one pole at fp2; the input noise sits in series
        // with the gates, so it reaches the output through cin as well.
        V(gp, inp) <+ white_noise(0.5 * svw, "ota_white") + flicker_noise(0.5 * kfv, 1, "ota_flicker");
        V(gn, inn) <+ white_noise(0.5 * svw, "ota_white") + flicker_noise(0.5 * kfv, 1, "ota_flicker");
        I(gp, avss) <+ ddt(cin * V(gp, avss));
        I(gn, avss) <+ ddt(cin * V(gn, avss));
        I(gp, outp) <+ ddt(cio * V(gp, outp));
        I(gn, outn) <+ ddt(cio * V(gn, outn));
        I(xd, avss) <+ V(xd, avss) - V(gp, gn);
        I(xd, avss) <+ ddt(V(xd, avss)) / (`M_TWO_PI * fp2);
        vd = V(xd, avss);
        I(avss, outp) <+ 0.5 * gm * en * vd;
        I(outn, avss) <+ 0.5 * gm * en * vd;

        // OUTPUT AND COMMON MODE
        vcm = vcm_ratio * V(avdd, avss);
        I(outp, avss) <+ gout * (V(outp, avss) - vcm) + ddt((cout + csrv) * V(outp, avss));
        I(outn, avss) <+ gout * (V(outn, avss) - vcm) + ddt((cout + csrv) * V(outn, avss));
        I(outp, outn) <+ V(outp, outn) / rout;
        // the outputs cannot leave the rails
        I(outp, avss) <+ 1e-9 * (limexp((V(outp, avss) - V(avdd, avss)) / 0.01) - limexp(-V(outp, avss) / 0.01));
        I(outn, avss) <+ 1e-9 * (limexp((V(outn, avss) - V(avdd, avss)) / 0.01) - limexp(-V(outn, avss) / 0.01));
        I(outp, avss) <+ gcm * en * (0.5 * (V(outp, avss) + V(outn, avss)) - vcm);
        I(outn, avss) <+ gcm * en * (0.5 * (V(outp, avss) + V(outn, avss)) - vcm);

        // T-NETWORKS
        // inp feeds back from outn and inn from outp, RF1 on the input side
        case (4 * ccode + rcode)
            4: begin rsel = rt_01; csel = ct_01; end
            5: begin rsel = rt_11; csel = ct_11; end
            6: begin rsel = rt_21; csel = ct_21; end
            7: begin rsel = rt_31; csel = ct_31; end
            8: begin rsel = rt_02; csel = ct_02; end
            9: begin rsel = rt_12; csel = ct_12; end
            10: begin rsel = rt_22; csel = ct_22; end
            11: begin rsel = rt_32; csel = ct_32; end
            12: begin rsel = rt_03; csel = ct_03; end
            13: begin rsel = rt_13; csel = ct_13; end
            14: begin rsel = rt_23; csel = ct_23; end
            15: begin rsel = rt_33; csel = ct_33; end
            // CT code 0 opens every segment
            default: begin rsel = rt_01; csel = cj0; end
        endcase
        lead0 = ccode == 0 ? cl0 : 0;

        I(inp, jp) <+ V(inp, jp) / rf1 + ddt(cf1 * V(inp, jp)) + white_noise(four_kt / rf1, "rf1");
        I(jp, outn) <+ V(jp, outn) / rf2 + ddt((cf2 + lead0) * V(jp, outn)) + white_noise(four_kt / rf2, "rf2");
        I(jp, kp) <+ V(jp, kp) / rsel + white_noise(four_kt / rsel, "rt");
        I(kp, avss) <+ csel * ddt(V(kp, avss));
        I(inn, jn) <+ V(inn, jn) / rf1 + ddt(cf1 * V(inn, jn)) + white_noise(four_kt / rf1, "rf1");
        I(jn, outp) <+ V(jn, outp) / rf2 + ddt((cf2 + lead0) * V(jn, outp)) + white_noise(four_kt / rf2, "rf2");
        I(jn, kn) <+ V(jn, kn) / rsel + white_noise(four_kt / rsel, "rt");
        I(kn, avss) <+ csel * ddt(V(kn, avss));

        // SERVO INTEGRATOR
        // sump follows outp through rin and cref, near 3 kHz. The inverting input sits at
        // sump and takes its current from outn, and the integrating capacitor hangs from
        // it, so the servo's output is sump plus the capacitor's voltage (integ). Hold
        // opens both inputs.
        iin = speed * (1 - held) * V(outn, sump) / rin;
        I(outp, sump) <+ speed * (1 - held) * V(outp, sump) / rin;
        I(sump, avss) <+ ddt(cref * V(sump, avss)) + 1e-15 * V(sump, avss);
        I(integ, avss) <+ ddt(cint * V(integ, avss)) + en * iin;
        I(integ, avss) <+ white_noise(speed * (1 - held) * four_kt / rin, "rin");
        I(integ, avss) <+ 1e-12 * V(integ, avss);
        vservo = V(sump, avss) + V(integ, avss);
        // the output stage cannot leave the rails
        I(integ, avss) <+ 1e-9 * (limexp((vservo - V(avdd, avss)) / 0.01) - limexp(-vservo / 0.01));

        // SINK GATES
        I(gatep, avss) <+ ddt(tau_gate * V(gatep, avss)) + (1 - held) * (V(gatep, avss) - vservo) + 1e-9 * V(gatep, avss);
        I(gaten, avss) <+ ddt(tau_gate * V(gaten, avss)) + (1 - held) * (V(gaten, avss) - vgaten) + 1e-9 * V(gaten, avss);

        // SINKS
        // the degeneration is solved at the source node; bias_on low opens the sources
        ids_p = on * ispec_snk * pow(ln(1 + limexp((V(gatep, srcp) - vth_snk) / (2 * n_snk * ut))), 2);
        ids_n = on * ispec_snk * pow(ln(1 + limexp((V(gaten, srcn) - vth_snk) / (2 * n_snk * ut))), 2);
        I(inp, srcp) <+ ids_p + white_noise(2 * `P_Q * abs(ids_p), "sink");
        I(inn, srcn) <+ ids_n + white_noise(2 * `P_Q * abs(ids_n), "sink");
        I(srcp, avss) <+ V(srcp, avss) / rsnk + white_noise(four_kt / rsnk, "rsink");
        I(srcn, avss) <+ V(srcn, avss) / rsnk + white_noise(four_kt / rsnk, "rsink");
        I(inp, avss) <+ ddt(csnk * V(inp, avss));
        I(inn, avss) <+ ddt(csnk * V(inn, avss));

        // INPUT TIES, VPD FILTER AND DUMMY
        I(inp, vpd) <+ (1 - on) * V(inp, vpd) / rtie;
        I(inn, vpd) <+ (1 - on) * V(inn, vpd) / rtie;
        I(avdd, vpd) <+ V(avdd, vpd) / rvpd + white_noise(four_kt / rvpd, "rvpd");
        I(vpd, avss) <+ ddt(cvpd * V(vpd, avss));
        I(inn, vpd) <+ ddt(cdummy * V(inn, vpd));

        // SUPPLY
        I(avdd, avss) <+ idd * en;
    end
endmodule
