// Bacora: behavioural model of the 100 kHz sleep clock, for OpenVAF (continuous time only).
//
// Ports as bacora_top: VDD, VSS, EN, TRIM0..TRIM5, CLK, and the code store's VPP, PROG0..PROG6, FSEL,
// MREAD0, MREAD1, FCODE0..FCODE5, FLOCK (IREF is the bench's and is left out).
//
// Frequency, from the corrected expression of the core (architecture.md, "Core topology and
// equations"; first reference, equations 14 and 15) with both banks on one code:
//
//   R(code)  = r0 - sum(b_i * dr_i)                        the trim bank, b_i the trim bits
//   f_lin    = 1 / (2 pi ce (R + rx))                      small-signal resonance of the core;
//                                                          ce = sqrt(C1 C2) with the node capacitances,
//                                                          rx the conveyors' X resistance with the
//                                                          capacitance conveyed from N1 and X2
//   f        = f_lin * (1 + shift(R))                     the large-signal shift of the running core
//                                                          (its amplitude, and Mp's conduction over a
//                                                          cycle), linear in R between fitted codes
//
// The sine at V2 has amplitude amp, grows and decays with the start-up time constant tau while EN
// is high and low, and CLK is a smooth function of it: a comparator with offset voff and a
// transition width vs (OpenVAF has no transition, cross or timer), held low until the envelope
// reaches half the amplitude. The phase runs from 0 while EN is high and is held at 0 while it is low.
// r0 to dk6, amp and voff come from block simulations at one corner (benches/model.py); tau, vs,
// rout, cenv and grst are set here and are not fitted.
//
// Code store, as simple state (the kit has no fuse model, and the store's circuit is not modelled):
//   - fuse i's link heats while PROGi is high and VPP is above vblow: d(heat)/dt = 1/tblow, so that a
//     10 us strobe blows it; its link is rintact before and rblown after (blown once heat passes 1);
//   - at each rising EN a read window of about tread compares each link with the reference that MREAD
//     selects (00 and 11: rnorm, 01: rhigh, 10: rlow) and latches blown or intact; the latches hold
//     until the next rising EN;
//   - FCODE = the code fuses' latches XOR 100100b, FLOCK = the seventh's; FSEL = 1 puts FCODE on the
//     banks in place of TRIM;
//   - VPP draws VPP / (link + rprog) through a strobed fuse, and is pulled to VSS through rpull while
//     EN is high and no PROG is asserted.
// Heat and latches are states on internal nodes that relax to 0 at the rate grelax, which only
// gives the operating point: 0.1 % in a second.

`include "constants.vams"
`include "disciplines.vams"

module bacora(VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, CLK,
              VPP, PROG0, PROG1, PROG2, PROG3, PROG4, PROG5, PROG6, FSEL, MREAD0, MREAD1,
              FCODE0, FCODE1, FCODE2, FCODE3, FCODE4, FCODE5, FLOCK);
    inout VDD, VSS, VPP;
    input EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    input PROG0, PROG1, PROG2, PROG3, PROG4, PROG5, PROG6, FSEL, MREAD0, MREAD1;
    output CLK, FCODE0, FCODE1, FCODE2, FCODE3, FCODE4, FCODE5, FLOCK;
    electrical VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, CLK;
    electrical VPP, PROG0, PROG1, PROG2, PROG3, PROG4, PROG5, PROG6, FSEL, MREAD0, MREAD1;
    electrical FCODE0, FCODE1, FCODE2, FCODE3, FCODE4, FCODE5, FLOCK;
    electrical env, phase, window;
    electrical heat0, heat1, heat2, heat3, heat4, heat5, heat6;
    electrical held0, held1, held2, held3, held4, held5, held6;

    // trim bank, from the bank's operating points
    parameter real r0 = 562e3 from (0:inf);     // R at code 0
    parameter real dr0 = 4.0e3 from [0:inf);    // weight of TRIM0
    parameter real dr1 = 8.0e3 from [0:inf);
    parameter real dr2 = 16.0e3 from [0:inf);
    parameter real dr3 = 32.0e3 from [0:inf);
    parameter real dr4 = 64.0e3 from [0:inf);
    parameter real dr5 = 128.0e3 from [0:inf);
    // small-signal resonance, from the core's ac runs at the end codes
    parameter real ce = 3.4e-12 from (0:inf);   // effective sqrt(C1 C2)
    parameter real rx = 58e3 from (-inf:inf);   // effective series resistance
    // large-signal shift, from the running core at seven codes: R at each (falling) and the shift there
    parameter real rk0 = 562e3;
    parameter real rk1 = 498e3;
    parameter real rk2 = 434e3;
    parameter real rk3 = 370e3;
    parameter real rk4 = 338e3;
    parameter real rk5 = 322e3;
    parameter real rk6 = 310e3;
    parameter real dk0 = 0.0;
    parameter real dk1 = 0.0;
    parameter real dk2 = 0.0;
    parameter real dk3 = 0.0;
    parameter real dk4 = 0.0;
    parameter real dk5 = 0.0;
    parameter real dk6 = 0.0;
    // amplitude, start-up and comparator
    parameter real amp = 0.12 from (0:inf);     // V2's amplitude, V
    parameter real tau = 20e-6 from (0:inf);    // envelope time constant, s
    parameter real voff = 0.0;                  // comparator offset referred to V2, V
    parameter real vs = 2e-3 from (0:inf);      // comparator transition width, V
    parameter real rout = 1e3 from (0:inf);     // CLK driver resistance, ohm
    parameter real cenv = 1e-12 from (0:inf);   // scale of the internal states (numerical only)
    parameter real grst = 1e6 from (0:inf);     // rate at which the phase returns to 0 while EN is low, 1/s
    // code store (stated, not fitted: the store's budgets and interface)
    parameter real vblow = 2.2 from (0:inf);    // VPP above which a strobed link heats, V
    parameter real tblow = 8e-6 from (0:inf);   // strobe time that blows a link, s
    parameter real rintact = 100 from (0:inf);  // intact link, its budget at wcs and 0 C, ohm
    parameter real rblown = 2e3 from (0:inf);   // blown link, the store's assumption, ohm
    parameter real rnorm = 550 from (0:inf);    // read references, ohm
    parameter real rhigh = 1000 from (0:inf);
    parameter real rlow = 300 from (0:inf);
    parameter real rprog = 80 from (0:inf);     // program NMOS and wiring, ohm
    parameter real rpull = 100 from (0:inf);    // VPP's pull-down while EN is high, ohm
    parameter real gvpp = 1e-9 from (0:inf);    // VPP's leakage to VSS, S
    parameter real tread = 0.5e-6 from (0:inf); // read window's time constant, s
    parameter real tlatch = 20e-9 from (0:inf); // latch time constant inside the window, s
    parameter real cstore = 1e-9 from (0:inf);  // scale of the store's states (numerical only)
    parameter real grelax = 1e-3 from (0:inf);  // relaxation of the store's states, 1/s

    real vdd, bits, en, r, shift, flin, f, v2, clk;
    integer i;
    real vpp, powered, fsel, m0, m1, rref, reading, any, current;
    real strobe[0:6], blown[0:6], link[0:6], stored[0:6];

    analog function real step;  // smooth step from 0 to 1; the argument is clamped so that no exponent overflows
        input u;
        real u;
        step = 0.5 * (1 + tanh(min(max(u, -30), 30)));
    endfunction

    analog function real level;  // logic level of a CMOS input: 0 to 1 about VDD/2
        input v, supply;
        real v, supply;
        level = step((v - 0.5 * supply) / 0.03);  // 30 mV wide, so that no supply divides
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        en = level(V(EN, VSS), vdd);

        // code store: program
        vpp = V(VPP, VSS);
        powered = step((vpp - vblow) / 0.02);
        strobe[0] = level(V(PROG0, VSS), vdd);
        strobe[1] = level(V(PROG1, VSS), vdd);
        strobe[2] = level(V(PROG2, VSS), vdd);
        strobe[3] = level(V(PROG3, VSS), vdd);
        strobe[4] = level(V(PROG4, VSS), vdd);
        strobe[5] = level(V(PROG5, VSS), vdd);
        strobe[6] = level(V(PROG6, VSS), vdd);
        // heat stops at 1.2, past the blow point, so that it holds the blown state
        I(heat0) <+ cstore * (ddt(V(heat0)) + grelax * V(heat0) - strobe[0] * powered * step((1.2 - V(heat0)) / 0.02) / tblow);
        I(heat1) <+ cstore * (ddt(V(heat1)) + grelax * V(heat1) - strobe[1] * powered * step((1.2 - V(heat1)) / 0.02) / tblow);
        I(heat2) <+ cstore * (ddt(V(heat2)) + grelax * V(heat2) - strobe[2] * powered * step((1.2 - V(heat2)) / 0.02) / tblow);
        I(heat3) <+ cstore * (ddt(V(heat3)) + grelax * V(heat3) - strobe[3] * powered * step((1.2 - V(heat3)) / 0.02) / tblow);
        I(heat4) <+ cstore * (ddt(V(heat4)) + grelax * V(heat4) - strobe[4] * powered * step((1.2 - V(heat4)) / 0.02) / tblow);
        I(heat5) <+ cstore * (ddt(V(heat5)) + grelax * V(heat5) - strobe[5] * powered * step((1.2 - V(heat5)) / 0.02) / tblow);
        I(heat6) <+ cstore * (ddt(V(heat6)) + grelax * V(heat6) - strobe[6] * powered * step((1.2 - V(heat6)) / 0.02) / tblow);
        blown[0] = step((V(heat0) - 1) / 0.02);
        blown[1] = step((V(heat1) - 1) / 0.02);
        blown[2] = step((V(heat2) - 1) / 0.02);
        blown[3] = step((V(heat3) - 1) / 0.02);
        blown[4] = step((V(heat4) - 1) / 0.02);
        blown[5] = step((V(heat5) - 1) / 0.02);
        blown[6] = step((V(heat6) - 1) / 0.02);
        any = 0;
        current = 0;
        for (i = 0; i < 7; i = i + 1) begin
            link[i] = rintact + (rblown - rintact) * blown[i];
            any = max(any, strobe[i]);
            current = current + strobe[i] * vpp / (link[i] + rprog);
        end
        I(VPP, VSS) <+ current + en * (1 - any) * vpp / rpull + gvpp * vpp;

        // code store: read at each rising EN. window follows EN with tread; the latches follow the
        // links while it lags EN by more than half
        I(window) <+ cstore * (tread * ddt(V(window)) + V(window) - en);
        reading = en * step((0.5 - V(window)) / 0.03);
        m0 = level(V(MREAD0, VSS), vdd);
        m1 = level(V(MREAD1, VSS), vdd);
        rref = rnorm + m0 * (1 - m1) * (rhigh - rnorm) + m1 * (1 - m0) * (rlow - rnorm);
        I(held0) <+ cstore * (ddt(V(held0)) + grelax * V(held0) - reading * (step((link[0] - rref) / (0.01 * rref)) - V(held0)) / tlatch);
        I(held1) <+ cstore * (ddt(V(held1)) + grelax * V(held1) - reading * (step((link[1] - rref) / (0.01 * rref)) - V(held1)) / tlatch);
        I(held2) <+ cstore * (ddt(V(held2)) + grelax * V(held2) - reading * (step((link[2] - rref) / (0.01 * rref)) - V(held2)) / tlatch);
        I(held3) <+ cstore * (ddt(V(held3)) + grelax * V(held3) - reading * (step((link[3] - rref) / (0.01 * rref)) - V(held3)) / tlatch);
        I(held4) <+ cstore * (ddt(V(held4)) + grelax * V(held4) - reading * (step((link[4] - rref) / (0.01 * rref)) - V(held4)) / tlatch);
        I(held5) <+ cstore * (ddt(V(held5)) + grelax * V(held5) - reading * (step((link[5] - rref) / (0.01 * rref)) - V(held5)) / tlatch);
        I(held6) <+ cstore * (ddt(V(held6)) + grelax * V(held6) - reading * (step((link[6] - rref) / (0.01 * rref)) - V(held6)) / tlatch);
        // FCODE: the stored bits XOR 100100b
        stored[0] = V(held0);
        stored[1] = V(held1);
        stored[2] = 1 - V(held2);
        stored[3] = V(held3);
        stored[4] = V(held4);
        stored[5] = 1 - V(held5);
        stored[6] = V(held6);
        I(FCODE0, VSS) <+ (V(FCODE0, VSS) - vdd * stored[0]) / rout;
        I(FCODE1, VSS) <+ (V(FCODE1, VSS) - vdd * stored[1]) / rout;
        I(FCODE2, VSS) <+ (V(FCODE2, VSS) - vdd * stored[2]) / rout;
        I(FCODE3, VSS) <+ (V(FCODE3, VSS) - vdd * stored[3]) / rout;
        I(FCODE4, VSS) <+ (V(FCODE4, VSS) - vdd * stored[4]) / rout;
        I(FCODE5, VSS) <+ (V(FCODE5, VSS) - vdd * stored[5]) / rout;
        I(FLOCK, VSS) <+ (V(FLOCK, VSS) - vdd * stored[6]) / rout;

        // trim bank: the TRIM pins, or the fuses with FSEL high
        fsel = level(V(FSEL, VSS), vdd);
        bits = dr0 * ((1 - fsel) * level(V(TRIM0, VSS), vdd) + fsel * stored[0])
             + dr1 * ((1 - fsel) * level(V(TRIM1, VSS), vdd) + fsel * stored[1])
             + dr2 * ((1 - fsel) * level(V(TRIM2, VSS), vdd) + fsel * stored[2])
             + dr3 * ((1 - fsel) * level(V(TRIM3, VSS), vdd) + fsel * stored[3])
             + dr4 * ((1 - fsel) * level(V(TRIM4, VSS), vdd) + fsel * stored[4])
             + dr5 * ((1 - fsel) * level(V(TRIM5, VSS), vdd) + fsel * stored[5]);
        r = r0 - bits;
        flin = 1 / (2 * `M_PI * ce * (r + rx));
        if (r >= rk0) shift = dk0;
        else if (r >= rk1) shift = dk1 + (dk0 - dk1) * (r - rk1) / (rk0 - rk1);
        else if (r >= rk2) shift = dk2 + (dk1 - dk2) * (r - rk2) / (rk1 - rk2);
        else if (r >= rk3) shift = dk3 + (dk2 - dk3) * (r - rk3) / (rk2 - rk3);
        else if (r >= rk4) shift = dk4 + (dk3 - dk4) * (r - rk4) / (rk3 - rk4);
        else if (r >= rk5) shift = dk5 + (dk4 - dk5) * (r - rk5) / (rk4 - rk5);
        else if (r >= rk6) shift = dk6 + (dk5 - dk6) * (r - rk6) / (rk5 - rk6);
        else shift = dk6;
        f = flin * (1 + shift);

        // envelope: tau d(env)/dt = amp en - env (as a voltage on an internal node)
        I(env) <+ cenv * tau * ddt(V(env)) + cenv * (V(env) - amp * en);
        // phase: d(phase)/dt = 2 pi f while EN is high (in radians, as a voltage); while EN is low it
        // returns to 0, which also gives the operating point
        I(phase) <+ cenv * (ddt(V(phase)) - 2 * `M_PI * f * en + grst * (1 - en) * V(phase));

        v2 = V(env) * sin(V(phase));
        // CLK stays low until the envelope has reached half its amplitude, as the comparator does
        clk = vdd * step((V(env) - 0.5 * amp) / (0.05 * amp)) * step((v2 - voff) / vs);
        I(CLK, VSS) <+ (V(CLK, VSS) - clk) / rout;
    end
endmodule
