// ------------------------------------------------------------------------------
// tiars_idac.va    behavioural model of the current DAC
// ------------------------------------------------------------------------------

// Every figure below comes from two runs at tt on the tree of this commit:
//   signoff sim signoff/idac.toml levels compliance settling leakage
//       --corner tt --samples 0 --out build/va_src
//   signoff sim signoff/idac.toml bias --corner tt --samples 0 --out build/va_bias
// Each parameter names the bench and the figure it was taken from.

`include "constants.vams"
`include "disciplines.vams"

module tiars_idac(VDD, VSS, IREF, OUT, EN, IDACNO3, IDACNO2, IDACNO1, IDACNO0);

inout VDD, VSS, IREF, OUT;
input EN, IDACNO3, IDACNO2, IDACNO1, IDACNO0;
electrical VDD, VSS, IREF, OUT, EN, IDACNO3, IDACNO2, IDACNO1, IDACNO0;

// units on, as a share of 255, after the code step's lag
electrical share;

// levels bench: iref_gain, I(0) over the 1 uA sink at Vout 0.5 V
parameter real gain = 9.9996888310e-02 from (0:inf);

// compliance bench: compliance_k8 over 0.8 V, relative change per volt
parameter real slope = 4.6423898925e-04 from [0:inf);

// levels bench: Vout at which gain was read
parameter real vout_gain = 0.5 from [0:inf);

// leakage bench: off_leakage at Vout 0.9 V, EN low
parameter real leakage = 1.1755024037e-12 from [0:inf);

// bias bench: the sink of 1 uA, VDD - vref_base there, and
// (vref_base - vref_step) / ln(1.05) over the 5 % step of the sink,
// so V(IREF) is 0.38589 V at 1 uA
parameter real ref_current = 1.0e-6 from (0:inf);
parameter real ref_drop = 1.4141107362 from (0:inf);
parameter real ref_slope = 0.2533242907 from (0:inf);

// settling bench: settle_3to0, the slowest of the bench's steps, 37.2437 us
// into 1 MOhm and 2 pF, solved for the lag of a first-order current source
parameter real tau = 3.889442e-06 from (0:inf);

real half, code, target, reference;

analog begin

    // logic levels at half VDD
    half = V(VDD, VSS) / 2;
    code = (V(IDACNO3, VSS) > half ? 8 : 0) + (V(IDACNO2, VSS) > half ? 4 : 0)
         + (V(IDACNO1, VSS) > half ? 2 : 0) + (V(IDACNO0, VSS) > half ? 1 : 0);
    if (V(EN, VSS) > half)
        target = (code >= 8 ? 255 : pow(2, code)) / 255;
    else
        target = 0;

    // first-order lag of the units on
    I(share) <+ V(share) - target;
    I(share) <+ ddt(tau * V(share));

    // diode-connected reference node
    reference = ref_current * limexp((V(VDD, IREF) - ref_drop) / ref_slope);
    I(VDD, IREF) <+ reference;

    // output: units on, and the junction leakage of the units off
    I(VDD, OUT) <+ 255 * V(share) * gain * reference * (1 - slope * (V(OUT, VSS) - vout_gain))
                 + (1 - V(share)) * leakage;

end

endmodule
