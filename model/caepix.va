// =============================================================================
// caepix.va            charge amplifier, shaper and discriminator model
// =============================================================================

`include "disciplines.vams"

module caepix(in, aout, sum, sha, sh, vth, hit, vdda, vssa);
    inout in, aout, sum, sha, sh, vth, hit, vdda, vssa;
    electrical in, aout, sum, sha, sh, vth, hit, vdda, vssa;
    electrical leak, rep, amp, seen;

    // ---------------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------------

    // charge amplifier
    parameter real gm      = 500u  from (0:inf);    // input transconductance
    parameter real gout    = 0.5u  from [0:inf);    // output conductance
    parameter real cin     = 100f  from [0:inf);    // input capacitance, sensor excluded
    parameter real cload   = 200f  from (0:inf);    // load on AOUT besides Cd
    parameter real cf      = 30f   from (0:inf);    // feedback capacitance
    parameter real vin     = 0.5   from (-inf:inf); // IN at rest
    parameter real vref    = 0.8   from (-inf:inf); // Krummenacher reference, AOUT at rest

    // Krummenacher network
    parameter real imax    = 30n   from (0:inf);    // half the tail current
    parameter real rf      = 5M    from (0:inf);    // small-signal feedback resistance
    parameter real gleak   = 1u    from (0:inf);    // leakage sink per volt on CKRUM
    parameter real ckrum   = 10p   from (0:inf);    // leakage loop capacitance

    // replica and offset servo
    parameter real krep    = 6     from (0:inf);    // replica tail over Krummenacher tail, Cd = 2 krep CF
    parameter real cc      = 9p    from (0:inf);    // coupling capacitor into SUM
    parameter real gservo  = 0.45u from (0:inf);    // servo conductance on the replica output

    // shaper
    parameter real cd      = 350f  from (0:inf);    // differentiating capacitor
    parameter real cfs     = 25f   from (0:inf);    // shaper feedback capacitance
    parameter real rfs     = 0.8M  from (0:inf);    // shaper feedback resistance
    parameter real gma     = 10u   from (0:inf);    // first stage transconductance
    parameter real goa     = 0.5u  from [0:inf);    // first stage output conductance
    parameter real ca      = 100f  from (0:inf);    // first stage load
    parameter real gmo     = 50u   from (0:inf);    // output stage transconductance
    parameter real goo     = 0.2u  from [0:inf);    // output stage conductance
    parameter real ro      = 91k   from (0:inf);    // second pole resistor
    parameter real co      = 170f  from (0:inf);    // second pole capacitor with the discriminator
    parameter real vbase   = 1.0   from (-inf:inf); // baseline on SUM and SHA
    parameter real itrim   = 0     from (-inf:inf); // trim DAC current into SUM

    // discriminator
    parameter real tdisc   = 2n    from (0:inf);    // delay of the comparator
    parameter real vsoft   = 0.5m  from (0:inf);    // input that moves HIT by 76% of its swing

    real vs, x;

    analog begin

        // pair overdrive scale, so that the small-signal return is 1/rf
        vs = imax * rf;
        x  = V(aout, vssa) - vref;

        // -------------------------------------------------------------------------
        // Charge amplifier
        // -------------------------------------------------------------------------

        I(in, vssa)   <+ cin * ddt(V(in, vssa));
        I(in, aout)   <+ cf * ddt(V(in, aout));
        I(aout, vssa) <+ gm * (V(in, vssa) - vin) + gout * x + cload * ddt(V(aout, vssa));

        // Krummenacher return, with the sink that the leakage loop sets
        I(in, vssa)   <+ -imax * tanh(x / vs) + gleak * V(leak, vssa);
        I(leak, vssa) <+ ckrum * ddt(V(leak, vssa)) + imax * tanh(x / vs) + gleak * V(leak, vssa);

        // -------------------------------------------------------------------------
        // Replica, coupled into SUM, with its offset servo
        // -------------------------------------------------------------------------

        I(rep, vssa)  <+ -2 * krep * imax * tanh(x / vs) + gservo * V(rep, vssa);
        I(rep, sum)   <+ cc * ddt(V(rep, sum));

        // -------------------------------------------------------------------------
        // Shaper
        // -------------------------------------------------------------------------

        I(sum, aout)  <+ cd * ddt(V(sum, aout));
        I(sum, sha)   <+ cfs * ddt(V(sum, sha)) + V(sum, sha) / rfs;
        I(sum, vssa)  <+ itrim;
        I(amp, vssa)  <+ gma * (V(sum, vssa) - vbase) + goa * (V(amp, vssa) - vbase) + ca * ddt(V(amp, vssa));
        I(sha, vssa)  <+ -gmo * (V(amp, vssa) - vbase) + goo * (V(sha, vssa) - vbase);
        I(sha, sh)    <+ V(sha, sh) / ro;
        I(sh, vssa)   <+ co * ddt(V(sh, vssa));

        // -------------------------------------------------------------------------
        // Discriminator
        // -------------------------------------------------------------------------

        I(seen, vssa) <+ V(seen, sh) + tdisc * ddt(V(seen, vssa));
        V(hit, vssa)  <+ 0.5 * V(vdda, vssa) * (1 + tanh((V(seen, vssa) - V(vth, vssa)) / vsoft));
    end
endmodule
