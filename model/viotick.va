// Viotick behavioural model

`include "constants.vams"
`include "disciplines.vams"

module viotick_va(VDD, VSS, SENSE, ACT, CLK);
    inout VDD, VSS, SENSE, ACT, CLK;
    electrical VDD, VSS, SENSE, ACT, CLK;
    electrical NZ, CAO, NDIF, DO, NLIM, NACT;

    // resonator's design frequency
    parameter real f0 = 32768 from (0:inf);

    // charge amplifier: gain, pseudo-resistor pole, bandwidth
    parameter real cf = 200e-15 from (0:inf);
    parameter real rpr = 10e9 from (0:inf);
    parameter real fca = 10e6 from (0:inf);

    // differentiator: gain and phase lag at f0 (negative: a lead)
    parameter real gdif = 0.85 from (0:inf);
    parameter real lagdif = 0 from (-45:45);

    // limiter: small-signal gain, sign, phase lag at f0
    parameter real alim = 100 from (0:inf);
    parameter real slim = 1 from [-1:1];
    parameter real laglim = 0 from (-45:45);

    // de-gain and follower: ACT swing, centre, output resistance
    parameter real actpp = 0.74 from (0:inf);
    parameter real actmid = 0.7;
    parameter real rout = 20e3 from (0:inf);

    // virtual ground's series resistance
    parameter real rin = 1 from (0:inf);

    real w0, vdd, vcm, vh, isense, lag;
    real tzd, tpd, kd, tzl, tpl, kl;
    integer k;

    analog begin
        w0 = 2 * `M_PI * f0;
        vdd = V(VDD, VSS);
        vcm = 0.5 * vdd;

        // keep the limiter's half swing finite while the first iterations hold VDD at 0
        vh = max(0.5 * vdd, 0.1);

        // phase sections: a lag is a pole; a lead is a zero with its pole ten times above
        lag = lagdif * `M_PI / 180;
        tzd = 0;
        tpd = 0;
        if (lag >= 0)
            tpd = tan(lag) / w0;
        else begin
            for (k = 0; k < 30; k = k + 1)
                tzd = tan(-lag + atan(0.1 * w0 * tzd)) / w0;
            tpd = 0.1 * tzd;
        end
        kd = sqrt(1 + pow(w0 * tzd, 2)) / sqrt(1 + pow(w0 * tpd, 2));
        lag = laglim * `M_PI / 180;
        tzl = 0;
        tpl = 0;
        if (lag >= 0)
            tpl = tan(lag) / w0;
        else begin
            for (k = 0; k < 30; k = k + 1)
                tzl = tan(-lag + atan(0.1 * w0 * tzl)) / w0;
            tpl = 0.1 * tzl;
        end
        kl = sqrt(1 + pow(w0 * tzl, 2)) / sqrt(1 + pow(w0 * tpl, 2));

        // charge amplifier: SENSE held at VCM; CAO - VCM = -i (rpr || cf) / (1 + s / (2 pi fca))
        isense = (V(SENSE, VSS) - vcm) / rin;
        I(SENSE, VSS) <+ isense;
        I(NZ, VSS) <+ V(NZ, VSS) / rpr + cf * ddt(V(NZ, VSS)) + isense;
        I(CAO, VSS) <+ V(CAO, VSS) - vcm - V(NZ, VSS) + ddt(V(CAO, VSS)) / (2 * `M_PI * fca);

        // differentiator: DO - VCM = -(gdif / w0) s (1 + s tzd) / (kd (1 + s tpd)) (CAO - VCM)
        I(NDIF, VSS) <+ V(NDIF, VSS) + tpd * ddt(V(NDIF, VSS))
                        + gdif / (w0 * kd) * (ddt(V(CAO, VSS)) + tzd * ddt(ddt(V(CAO, VSS))));
        V(DO, VSS) <+ vcm + V(NDIF, VSS);

        // limiter: tanh at the measured gain and sign, then its phase section
        I(NLIM, VSS) <+ V(NLIM, VSS) + tpl * ddt(V(NLIM, VSS))
                        - slim / kl * (tanh(alim * (V(DO, VSS) - vcm) / vh)
                                       + tzl * ddt(tanh(alim * (V(DO, VSS) - vcm) / vh)));

        // de-gain and follower: ACT's swing through the follower's output resistance
        V(NACT, VSS) <+ actmid + 0.5 * actpp * V(NLIM, VSS);
        I(NACT, ACT) <+ V(NACT, ACT) / rout;

        // counter's clock
        V(CLK, VSS) <+ vh * (1 + V(NLIM, VSS));
    end
endmodule
