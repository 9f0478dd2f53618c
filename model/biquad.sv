// gleam-biquad real-number model: the charge equations of the two CDS integrators, phase by phase.
//
// Every voltage is differential and taken from vcm. Capacitances are in units of one MIM unit;
// only their ratios matter, except where a resistor charges them (the switches). Each rising edge
// of clk evaluates one clock period: phi1 (integrator 2 integrates, the ADC samples vout at its
// end), then phi2 (integrator 1 integrates).
//
// Node names follow cells/integ1.sp and cells/integ2.sp: s is a summing node, g the OTA's input
// behind its CDS capacitor C_E, o the OTA output. Integrator 1: C_A from s1 to o1; k1 samples vin
// and k4 samples -o2 in phi1 and both dump into s1 in phi2; in phi1 s1 is shorted to g1 and C_E1
// stores the OTA's error against vcm, in phi2 C_E1 sits in series between s1 and g1. Integrator 2:
// C_B from s2 to o2; k5 samples o1 in phi2 and dumps into s2 in phi1; k6 sits across C_B in phi1
// and is emptied in phi2; k3 ties -vin to s2 in both phases; C_E2 stores in phi2 and sits in
// series in phi1.
//
// Each OTA obeys g = -o / A once settled. Within a phase its output moves from where it stood
// towards that settled value, slew-limited at first and then exponential with the time constant
// of the phase's loop; the islands then take whatever voltages their charges give with the output
// where it stopped.

module biquad_model (
    input  logic clk,
    // input at the end of phi1 and at the end of phi2 of this period, V differential
    input  real  vin1,
    input  real  vin2,
    // capacitance of each array in units: the unit counts read from the generated netlists, or
    // sums of units drawn with mismatch
    input  real  n_ca, n_k1, n_k4, n_ce1, n_cb, n_k5, n_k6, n_k3, n_ce2,
    // OTA: DC gain (V/V), slew rate (V/s, differential), loop time constants (s) of each
    // integrator in its integrating and its holding phase; 0 means settled at once. The bench
    // that sets them adds the switches' on-resistance times the largest branch to the
    // integrating phases' constants.
    input  real  gain,
    input  real  slew,
    input  real  tau1_int, tau1_hold, tau2_int, tau2_hold,
    // settling time of each phase (s): the high time of phi1 and of phi2
    input  real  t_phi1, t_phi2,
    // output at the end of phi1 (what the ADC holds) and of integrator 1 at the end of phi2
    output real  vout,
    output real  v1
);

    // state at the end of the last phase evaluated
    real s1, g1, o1;     // integrator 1
    real s2, g2, o2;     // integrator 2
    real vin_prev;       // input at the end of the last phase

    initial begin
        s1 = 0.0; g1 = 0.0; o1 = 0.0;
        s2 = 0.0; g2 = 0.0; o2 = 0.0;
        vin_prev = 0.0;
    end

    // 1/A, so that infinite gain is 0
    function automatic real inv(input real a);
        return (a > 0.0) ? 1.0 / a : 0.0;
    endfunction

    // where an OTA output stands after a phase of length t that would settle it at target
    function automatic real settle(input real start, input real target, input real tau, input real t);
        real step, size, sgn, t_slew;
        step = target - start;
        if (tau <= 0.0) return target;
        size = (step < 0.0) ? -step : step;
        sgn  = (step < 0.0) ? -1.0 : 1.0;
        // linear from the start when the step is within what the loop can follow
        if (slew <= 0.0 || size <= slew * tau) return target - step * $exp(-t / tau);
        // slewing until the remaining error is slew * tau, then exponential
        t_slew = (size - slew * tau) / slew;
        if (t_slew >= t) return start + sgn * slew * t;
        return target - sgn * slew * tau * $exp(-(t - t_slew) / tau);
    endfunction

    // The phases are evaluated in order within one period, each from the state the last one left,
    // so the state is updated with blocking assignments.
    /* verilator lint_off BLKSEQ */
    always @(posedge clk) begin
        real q_s, q_g, target, o_end, a_inv;
        a_inv = inv(gain);

        // ---------------- phi1 ----------------
        // Integrator 2 integrates. Island s2 gathers C_B, k5 (its far plate now at vcm), k6
        // (emptied in phi2, now from s2 to o2), k3 (on -vin) and the far plate of C_E2 (e2 joins
        // s2). Island g2 is C_E2's near plate. Charges carried from the end of phi2, where s2 = g2,
        // k5 held o1 on its far plate and C_E2's far plate sat at vcm:
        q_s = n_cb * (s2 - o2) + n_k5 * (0.0 - o1) + n_k3 * (s2 + vin_prev) + n_ce2 * (0.0 - g2);
        q_g = n_ce2 * g2;
        // with g2 = -o2 / A and s2 = g2 - q_g / C_E2, charge on s2 at vin1:
        //   (C_B + k5 + k6 + k3) s2 - (C_B + k6) o2 + k3 vin1 - q_g = q_s
        target = -(q_s + q_g - n_k3 * vin1 + (n_cb + n_k5 + n_k6 + n_k3) * q_g / n_ce2)
                 / ((n_cb + n_k6) + (n_cb + n_k5 + n_k6 + n_k3) * a_inv);
        o_end = settle(o2, target, tau2_int, t_phi1);
        s2 = (q_s + q_g - n_k3 * vin1 + (n_cb + n_k6) * o_end) / (n_cb + n_k5 + n_k6 + n_k3);
        g2 = s2 + q_g / n_ce2;
        o2 = o_end;

        // Integrator 1 holds: s1 = g1 is one island with C_A to o1 and C_E1 to vcm. Charge carried
        // from the end of phi2, where C_E1 sat between g1 and s1:
        q_s = n_ca * (s1 - o1) + n_ce1 * (g1 - s1);
        //   (C_A + C_E1) s1 - C_A o1 = q_s with s1 = -o1 / A
        target = -q_s / (n_ca + (n_ca + n_ce1) * a_inv);
        o_end = settle(o1, target, tau1_hold, t_phi1);
        s1 = (q_s + n_ca * o_end) / (n_ca + n_ce1);
        g1 = s1;
        o1 = o_end;

        // the ADC holds o2 at the end of phi1; k1 holds vin1 and k4 holds -o2 against vcm
        vout = o2;
        vin_prev = vin1;

        // ---------------- phi2 ----------------
        // Integrator 1 integrates. Island s1 gathers C_A, k1 and k4 (far plates now at vcm) and
        // C_E1's far plate (e1 joins s1); island g1 is C_E1's near plate. Charges carried from the
        // end of phi1, where k1 held vin1 and k4 held -o2 on their far plates with their near
        // plates at vcm, and C_E1's far plate sat at vcm:
        q_s = n_ca * (s1 - o1) + n_k1 * (0.0 - vin1) + n_k4 * (0.0 + o2) + n_ce1 * (0.0 - g1);
        q_g = n_ce1 * g1;
        // with g1 = -o1 / A and s1 = g1 - q_g / C_E1:
        //   (C_A + k1 + k4) s1 - C_A o1 - q_g = q_s
        target = -(q_s + q_g + (n_ca + n_k1 + n_k4) * q_g / n_ce1)
                 / (n_ca + (n_ca + n_k1 + n_k4) * a_inv);
        o_end = settle(o1, target, tau1_int, t_phi2);
        s1 = (q_s + q_g + n_ca * o_end) / (n_ca + n_k1 + n_k4);
        g1 = s1 + q_g / n_ce1;
        o1 = o_end;

        // Integrator 2 holds: s2 = g2 is one island with C_B to o2, k3 to -vin and C_E2 to vcm;
        // k5 and k6 have left it. Charge carried from the end of phi1, where C_E2 sat between g2
        // and s2:
        q_s = n_cb * (s2 - o2) + n_k3 * (s2 + vin_prev) + n_ce2 * (g2 - s2);
        //   (C_B + k3 + C_E2) s2 - C_B o2 + k3 vin2 = q_s with s2 = -o2 / A
        target = -(q_s - n_k3 * vin2) / (n_cb + (n_cb + n_k3 + n_ce2) * a_inv);
        o_end = settle(o2, target, tau2_hold, t_phi2);
        s2 = (q_s - n_k3 * vin2 + n_cb * o_end) / (n_cb + n_k3 + n_ce2);
        g2 = s2;
        o2 = o_end;

        v1 = o1;
        vin_prev = vin2;
    end
    /* verilator lint_on BLKSEQ */

endmodule
