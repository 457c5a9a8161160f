// tahr_ldo regulator model

`include "constants.vams"
`include "disciplines.vams"

module tahr_ldo(VIN, VSS, VOUT, VREF, BIAS_EN, AMP_EN, PASS_EN, FB, N1, X, VG);
    inout VIN, VSS, VOUT, VREF, BIAS_EN, AMP_EN, PASS_EN, FB, N1, X, VG;
    electrical VIN, VSS, VOUT, VREF, BIAS_EN, AMP_EN, PASS_EN, FB, N1, X, VG;
    electrical bias, soft, sense, slew1;

    // divider and its feed-forward capacitor
    parameter real rdiv = 346k from (0:inf);
    parameter real beta = 0.357 from (0:1);
    parameter real cff = 0.3p from [0:inf);
    parameter real cfb = 60f from [0:inf);

    // error amplifier, first stage (folded cascode into N1)
    parameter real gm1 = 3u from (0:inf);
    parameter real r1 = 1G from (0:inf);
    parameter real c1 = 0.2p from (0:inf);
    parameter real i1_up = 0.3u from (0:inf);
    parameter real i1_down = 0.3u from (0:inf);
    parameter real kv1 = 0.2;
    parameter real kr1 = 0.29u;
    parameter real t_r1 = 0.21u from (0:inf);
    parameter real vn1 = 0.8;
    parameter real k1 = 1.08;
    parameter real c1_vin = 0.11p from [0:inf);

    // error amplifier, class-AB second stage into VG: its pull-up saturates at
    // i2_up, its sink follows the device law from its rest current i2
    parameter real gm2 = 17u from (0:inf);
    parameter real r2 = 20M from (0:inf);
    parameter real i2_up = 5u from (0:inf);
    parameter real i2 = 1u from (0:inf);
    parameter real is2 = 0.2u from (0:inf);
    parameter real vt2 = 0.9;
    parameter real nut2 = 0.02 from (0:inf);
    parameter real kvg = 0.24;

    // pass device: the device law through gm3 at the light load and VG at both
    // loads, Ro at the heavy load, and its gate
    parameter real i_light = 0.1m from (0:inf);
    parameter real i_heavy = 10m from (0:inf);
    parameter real is3 = 5m from (0:inf);
    parameter real vt3 = 0.97;
    parameter real nut3 = 0.055 from (0:inf);
    parameter real ro = 2k from (0:inf);
    parameter real vsd_fit = 0.4 from (0:inf);
    parameter real cg_light = 1.8p from (0:inf);
    parameter real cg_heavy = 2.6p from (0:inf);
    parameter real cgd = 1.5p from [0:inf);

    // feedback amplifier Av, its pole, and Cm from X into N1
    parameter real av = 10 from (0:inf);
    parameter real av_pole = 3M from (0:inf);
    parameter real rv = 470k from (0:inf);
    parameter real cm = 0.1p from [0:inf);
    parameter real vx = 0.7;
    parameter real x_low = 0.2;
    parameter real x_high = 1.2;
    parameter real kx = 0.016;

    // gm4: the device law from N1 into VOUT, and its return sink
    parameter real is4 = 20u from (0:inf);
    parameter real vt4 = 1.0;
    parameter real nut4 = 0.04 from (0:inf);
    parameter real i4_return = 28u from [0:inf);
    parameter real g4_vin = 1.8u;

    // slew path: Ca and Ra sense VOUT, M14 pulls VG down
    parameter real ca = 0.35p from (0:inf);
    parameter real ra = 3.4M from (0:inf);
    parameter real i_sre = 1u from [0:inf);
    parameter real v_sre = 0.02 from (0:inf);
    parameter real drop_sre = 0.25;
    parameter real i_sre_max = 50u from (0:inf);

    // supply at which the rest levels were taken
    parameter real vin_fit = 1.8 from (0:inf);

    // enables, bias start-up and soft start
    parameter real t_bias = 1u from (0:inf);
    parameter real t_soft = 3u from (0:inf);
    parameter real r_clamp = 5k from (0:inf);
    parameter real r_pulldown = 4.7k from (0:inf);

    real vin, lift, on_bias, on_pass, live;
    real error1, gain1, error_av, drive1, drive2, swing2;
    real gv, cx, vsd, imp, load_share, cg;
    real i_ff, drop, i_exp, i_slew;

    analog function real on;
        input level, rail;
        real level, rail;
        on = 0.5*(1 + tanh((level - 0.5*rail)/0.05));
    endfunction

    // smooth max(value, 0) with a knee of width scale
    analog function real positive;
        input value, scale;
        real value, scale;
        positive = (value > 30*scale) ? value : scale*ln(1 + exp(value/scale));
    endfunction

    // device law: EKV interpolation from weak to strong inversion
    analog function real law;
        input is, vt, nut, vsg;
        real is, vt, nut, vsg, f;
        begin
            f = positive((vsg - vt)/(2*nut), 1);
            law = is*f*f;
        end
    endfunction

    // saturating drive, slope 1 at 0, limits up and down
    analog function real limited;
        input value, up, down;
        real value, up, down;
        limited = (value > 0) ? up*tanh(value/up) : down*tanh(value/down);
    endfunction

    analog begin
        vin = V(VIN, VSS);
        lift = vin - vin_fit;

        // enables, each implying the one before
        on_bias = on(V(BIAS_EN, VSS), vin);
        I(bias, VSS) <+ V(bias, VSS) - on_bias + t_bias*ddt(V(bias, VSS));
        live = min(max(V(bias, VSS), 0), 1)*on(V(AMP_EN, VSS), vin);
        on_pass = live*on(V(PASS_EN, VSS), vin);
        I(soft, VSS) <+ V(soft, VSS) - on_pass + t_soft*ddt(V(soft, VSS));

        // divider
        I(VOUT, FB) <+ V(VOUT, FB)/(rdiv*(1 - beta)) + cff*ddt(V(VOUT, FB));
        I(FB, VSS) <+ V(FB, VSS)/(rdiv*beta) + cfb*ddt(V(FB, VSS));

        // first stage: N1 = +A1 (FB - VREF), current-limited by its tail. Its gm1
        // follows VIN's level and, through the lag of its bias nodes, VIN's slope.
        I(slew1, VSS) <+ V(slew1, VSS) + t_r1*ddt(V(slew1, VSS)) - kr1*ddt(vin);
        gain1 = gm1*(1 + kv1*lift + V(slew1, VSS));
        error1 = V(FB, VSS) - V(VREF, VSS)*V(soft, VSS);
        drive1 = live*limited(gain1*error1, i1_up, i1_down);
        I(VSS, N1) <+ drive1;
        // N1 rests below VIN on the mirror and its PMOS gates, a share k1 of it
        // following VIN, and c1_vin of its capacitance sits on VIN
        I(N1, VSS) <+ (V(N1, VSS) - vn1 - k1*lift)/r1 + (c1 - c1_vin)*ddt(V(N1, VSS));
        I(VIN, N1) <+ c1_vin*ddt(V(VIN, N1));

        // second stage: N1 up lowers the sink on VG, so VG rises; its input
        // device sits on VIN, so the swing is taken from VIN - N1
        swing2 = (vin_fit - vn1) - V(VIN, N1);
        if (swing2 > 0)
            drive2 = i2_up*tanh(gm2*swing2/i2_up);
        else
            drive2 = i2 - law(is2, vt2, nut2, V(VIN, N1));
        I(VSS, VG) <+ live*drive2;
        I(VG, VSS) <+ (V(VG, VSS) - kvg*lift)/r2;

        // Av: SNSI (FB) against VREF into X, pole from Rv and X's capacitance
        gv = av/rv;
        cx = max(1/(`M_TWO_PI*av_pole*rv) - cm, 1f);
        error_av = V(FB, VREF);
        I(VSS, X) <+ live*limited(gv*error_av, (x_high - vx)/rv, (vx - x_low)/rv);
        I(X, VSS) <+ (V(X, VSS) - vx - kx*lift)/rv + cx*ddt(V(X, VSS));
        I(X, N1) <+ cm*ddt(V(X, N1));

        // gm4: PMOS gated by N1 into VOUT, in phase with N1 -> VG -> VOUT
        i_ff = live*law(is4, vt4, nut4, V(VIN, N1));
        I(VIN, VOUT) <+ i_ff*tanh(max(V(VIN, VOUT), 0)/0.05);
        I(VOUT, VSS) <+ live*i4_return*tanh(max(V(VOUT, VSS), 0)/0.1);
        I(VIN, VOUT) <+ live*g4_vin*lift;

        // pass device
        vsd = max(V(VIN, VOUT), 0);
        imp = law(is3, vt3, nut3, V(VIN, VG))*(1 + (vsd - vsd_fit)/(ro*i_heavy))*tanh(vsd/0.05)/tanh(vsd_fit/0.05);
        I(VIN, VOUT) <+ imp;

        // pass gate: Cg to VIN follows the load, Cgd and the Miller capacitor to VOUT
        load_share = min(max((imp - i_light)/(i_heavy - i_light), 0), 1);
        cg = cg_light + (cg_heavy - cg_light)*load_share;
        I(VIN, VG) <+ cg*ddt(V(VIN, VG));
        I(VG, VOUT) <+ cgd*ddt(V(VG, VOUT));

        // slew path: VOUT's drop through Ca turns M14 on; Ra returns the sense
        // node to a level under VIN, so a fast rise of VIN is sensed as a drop too
        I(VOUT, sense) <+ ca*ddt(V(VOUT, sense));
        I(sense, VSS) <+ (V(sense, VSS) - lift)/ra;
        drop = lift - V(sense, VSS);
        i_exp = i_sre*exp(min((drop - drop_sre)/v_sre, 40));
        i_slew = live*i_exp/(1 + i_exp/i_sre_max);
        I(VG, VSS) <+ i_slew*tanh(max(V(VG, VSS), 0)/0.1);

        // sleep: gate clamped to VIN, VOUT pulled down
        I(VIN, VG) <+ (1 - on_pass)*V(VIN, VG)/r_clamp;
        I(VOUT, VSS) <+ (1 - on_pass)*V(VOUT, VSS)/r_pulldown;
        I(VIN, N1) <+ (1 - live)*V(VIN, N1)/r_clamp;
    end
endmodule
