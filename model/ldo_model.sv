// Real-number model of the LDO macro, with its wake-up sequencer.
`timescale 1ns/1ps

module ldo_model (
    input  real  vdd,
    input  real  vref,
    input  real  ibias,
    input  real  iload,    // current the domain draws from VOUT
    input  real  vsense,   // tied to vout at the load
    input  logic pd,
    input  logic clk,
    input  logic [4:0] trim_in,  // trim code from the chip's fuses or registers
    output real  vout,
    output logic pg
);

    localparam real STEP = 1e-9;          // fixed time step, s
    localparam real IBIAS_NOMINAL = 2e-6; // IBIAS of every block run that gives the parameters
    localparam real BIAS_LIMIT = 1.5;     // highest bias level, in IBIAS_NOMINAL
    localparam real PG_ENABLE = 0.5;      // bias level below which PG_RAW is held low
    localparam int  CODES = 32;           // trim codes

    // PARAMETERS
    // Taken from block simulations at one corner (model/model_parameters.py), as plusargs.
    real thermal_v;
    real pass_specific_a, pass_threshold_v, pass_slope_factor, pass_modulation_per_v;
    real ota_gm_s, ota_source_a, ota_sink_a, ota_output_s, ota_lag_s, ota_offset_v, gate_full_v;
    real copy_standing_a, a_gain_s_per_v, a_limit_a, b_gain_s_per_v, b_limit_a;
    real gate_down_lag_s, gate_up_lag_s, bleed_fall_lag_s, bleed_rise_lag_s;
    real bleed_standing_a, bleed_limit_a, bleed_half_v, bleed_width_v, bleed_slope_per_v, vout_full_v;
    real pull_up_s, pull_down_specific_a, pull_down_pinch_v, pull_down_modulation_per_v;
    real miller_f, gate_f, output_f, domain_f;
    real feedback_ratio [CODES];          // VFB over VSENSE at each trim code
    real pg_ratio, divider_ohm;
    real ramp_slope_v_per_s, pg_rise_v, pg_fall_v, pg_rise_delay_s, pg_fall_delay_s, vref_v, bias_delay_s;

    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "ldo_model: parameter %s not given", name);
        return value;
    endfunction

    initial begin
        thermal_v             = parameter_value("thermal_v");
        pass_specific_a       = parameter_value("pass_specific_a");
        pass_threshold_v      = parameter_value("pass_threshold_v");
        pass_slope_factor     = parameter_value("pass_slope_factor");
        pass_modulation_per_v = parameter_value("pass_modulation_per_v");
        ota_gm_s              = parameter_value("ota_gm_s");
        ota_source_a          = parameter_value("ota_source_a");
        ota_sink_a            = parameter_value("ota_sink_a");
        ota_output_s          = parameter_value("ota_output_s");
        ota_lag_s             = parameter_value("ota_lag_s");
        ota_offset_v          = parameter_value("ota_offset_v");
        gate_full_v           = parameter_value("gate_full_v");
        copy_standing_a       = parameter_value("copy_standing_a");
        a_gain_s_per_v        = parameter_value("a_gain_s_per_v");
        a_limit_a             = parameter_value("a_limit_a");
        b_gain_s_per_v        = parameter_value("b_gain_s_per_v");
        b_limit_a             = parameter_value("b_limit_a");
        gate_down_lag_s       = parameter_value("gate_down_lag_s");
        gate_up_lag_s         = parameter_value("gate_up_lag_s");
        bleed_fall_lag_s      = parameter_value("bleed_fall_lag_s");
        bleed_rise_lag_s      = parameter_value("bleed_rise_lag_s");
        bleed_standing_a      = parameter_value("bleed_standing_a");
        bleed_limit_a         = parameter_value("bleed_limit_a");
        bleed_half_v          = parameter_value("bleed_half_v");
        bleed_width_v         = parameter_value("bleed_width_v");
        bleed_slope_per_v     = parameter_value("bleed_slope_per_v");
        pull_up_s             = parameter_value("pull_up_s");
        pull_down_specific_a  = parameter_value("pull_down_specific_a");
        pull_down_pinch_v     = parameter_value("pull_down_pinch_v");
        pull_down_modulation_per_v = parameter_value("pull_down_modulation_per_v");
        vout_full_v           = parameter_value("vout_full_v");
        miller_f              = parameter_value("miller_f");
        gate_f                = parameter_value("gate_f");
        output_f              = parameter_value("output_f");
        domain_f              = parameter_value("domain_f");
        for (int code = 0; code < CODES; code++)
            feedback_ratio[code] = parameter_value($sformatf("feedback_ratio_%02d", code));
        pg_ratio              = parameter_value("pg_ratio");
        divider_ohm           = parameter_value("divider_ohm");
        ramp_slope_v_per_s    = parameter_value("ramp_slope_v_per_s");
        pg_rise_v             = parameter_value("pg_rise_v");
        pg_fall_v             = parameter_value("pg_fall_v");
        pg_rise_delay_s       = parameter_value("pg_rise_delay_s");
        pg_fall_delay_s       = parameter_value("pg_fall_delay_s");
        vref_v                = parameter_value("vref_v");
        bias_delay_s          = parameter_value("bias_delay_s");
    end

    // SEQUENCER
    logic pg_raw;
    logic bias_en;
    logic ss_release;
    logic [4:0] trim;

    ldo_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .pg_raw     (pg_raw),
        .trim_in    (trim_in),
        .bias_en    (bias_en),
        .ss_release (ss_release),
        .pg         (pg),
        .trim       (trim)
    );

    // DEVICE EQUATIONS
    function automatic real ekv_branch(input real v);
        real x;
        x = v / (2.0 * thermal_v);
        if (x > 40.0)
            return x * x;
        return $ln(1.0 + $exp(x)) ** 2;
    endfunction

    // pass device, forward less reverse current, with channel-length modulation
    function automatic real pass_current(input real vsg, input real vsd);
        real pinch;
        pinch = (vsg - pass_threshold_v) / pass_slope_factor;
        return pass_specific_a * (ekv_branch(pinch) - ekv_branch(pinch - vsd)) * (1.0 + pass_modulation_per_v * vsd);
    endfunction

    // output pull-down, an NMOS with its gate at VDD
    function automatic real pull_down_current(input real v);
        return pull_down_specific_a * (ekv_branch(pull_down_pinch_v) - ekv_branch(pull_down_pinch_v - v))
               * (1.0 + pull_down_modulation_per_v * v);
    endfunction

    // weak-inversion current around its standing value, limited softly
    function automatic real clamped_exponential(input real standing, input real gain, input real limit, input real x);
        real start;
        start = 1.0 / (1.0 / standing - 1.0 / limit);
        return 1.0 / (1.0 / (start * $exp((gain * x > 200.0) ? 200.0 : gain * x)) + 1.0 / limit);
    endfunction

    function automatic real logistic(input real x);
        return (x < -200.0) ? 0.0 : 1.0 / (1.0 + $exp(-x));
    endfunction

    // The bleed's diode from VOUT turns it off below about a threshold, and its drain conductance
    // tilts it above. The factor is 1 at the regulated output.
    function automatic real bleed_headroom(input real v);
        real tilt;
        tilt = 1.0 + bleed_slope_per_v * (v - vout_full_v);
        return logistic((v - bleed_half_v) / bleed_width_v) / logistic((vout_full_v - bleed_half_v) / bleed_width_v)
               * ((tilt > 0.0) ? tilt : 0.0);
    endfunction

    function automatic real error_current(input real x);
        if (x >= 0.0)
            return ota_source_a * $tanh(x / ota_source_a);
        return ota_sink_a * $tanh(x / ota_sink_a);
    endfunction

    // STATE
    real gate;          // pass gate
    real bias;          // bias level, 0 to 1
    real ramp;          // soft-start ramp
    real ota_current;   // error amplifier output after its lag
    real i_suppressor;  // both stages' pass-gate copies, less their standing currents
    real i_bleed;       // bleed at the output
    real sense_last;
    real i_pass, i_gate, i_out, i_pull_down;
    logic pg_decision;  // comparator state before its response time
    real  pg_waited;

    initial begin
        vout         = 0.0;
        gate         = 0.0;
        bias         = 0.0;
        ramp         = 0.0;
        ota_current  = 0.0;
        i_suppressor = 0.0;
        i_bleed      = 0.0;
        sense_last   = 0.0;
        pg_raw       = 1'b0;
        pg_decision  = 1'b0;
        pg_waited    = 0.0;
    end

    // one STEP at the 1 ns time unit
    always #1 begin : time_step
        real reference, drive, sense_slope, pass_off, bias_target, tap, pull_down, pull_up, target;
        real gm, gds, g_pull_down, j_gate, j_out, a11, a12, a21, a22, det, d_gate, d_out;

        // bias and soft-start
        // The bias follows IBIAS in proportion, held at BIAS_LIMIT. That limit is assumed, not measured,
        // and keeps the parameters taken at IBIAS_NOMINAL from being stretched further.
        bias_target = (!pd && bias_en) ? ((ibias > BIAS_LIMIT * IBIAS_NOMINAL) ? BIAS_LIMIT : ibias / IBIAS_NOMINAL) : 0.0;
        if (bias_target == 0.0)
            bias = 0.0;
        else
            bias += (bias_target - bias) * STEP / (bias_delay_s / $ln(10.0));  // delay to 90 %
        if (pd || !ss_release)
            ramp = 0.0;
        else if (ramp < vdd)
            ramp += bias * ramp_slope_v_per_s * STEP;
        reference = (ramp < vref) ? ramp : vref;

        // error amplifier with its lag, on the tap that the sequencer's trim code selects
        drive = ota_gm_s * (feedback_ratio[trim] * vsense - reference - ota_offset_v);
        ota_current += (bias * error_current(drive) - ota_current) * STEP / ota_lag_s;

        // suppressor stages A and B
        // Each differentiator turns the output slope into a drain voltage, and so into an exponential
        // current. The lags differ by direction, as the stages slew in one direction and settle in the other.
        sense_slope = (vsense - sense_last) / STEP;
        sense_last  = vsense;
        pull_down = clamped_exponential(copy_standing_a, a_gain_s_per_v, a_limit_a, -sense_slope);
        pull_up   = clamped_exponential(copy_standing_a, b_gain_s_per_v, b_limit_a, sense_slope);
        target    = bias * (pull_up - pull_down);
        i_suppressor += (target - i_suppressor) * STEP / ((target < i_suppressor) ? gate_down_lag_s : gate_up_lag_s);
        target    = bias * clamped_exponential(bleed_standing_a, b_gain_s_per_v, bleed_limit_a, sense_slope)
                    * bleed_headroom(vout);
        i_bleed += (target - i_bleed) * STEP / ((target < i_bleed) ? bleed_fall_lag_s : bleed_rise_lag_s);

        // pass gate held at VDD and output pulled down from power-down until the ramp is released
        pass_off = (pd || !ss_release) ? 1.0 : 0.0;

        // node currents
        i_pass = pass_current(vdd - gate, vdd - vout);
        i_gate = ota_current - bias * ota_output_s * (gate - gate_full_v) + i_suppressor
                 + pass_off * pull_up_s * (vdd - gate);
        i_pull_down = pass_off * pull_down_current(vout);
        i_out  = i_pass - iload - vsense / divider_ohm - i_bleed - i_pull_down;

        // linearly implicit step of the gate and output nodes, coupled by the Miller capacitor
        gm  = (pass_current(vdd - gate + 1e-4, vdd - vout) - i_pass) / 1e-4;
        gds = (pass_current(vdd - gate, vdd - vout + 1e-4) - i_pass) / 1e-4;
        g_pull_down = pass_off * (pull_down_current(vout + 1e-4) - pull_down_current(vout)) / 1e-4;
        j_gate = bias * ota_output_s + pass_off * pull_up_s;
        j_out  = gds + 1.0 / divider_ohm + g_pull_down;
        a11 = (gate_f + miller_f) / STEP + j_gate;
        a12 = -miller_f / STEP;
        a21 = -miller_f / STEP + gm;
        a22 = (output_f + domain_f + miller_f) / STEP + j_out;
        det = a11 * a22 - a12 * a21;
        d_gate = (i_gate * a22 - a12 * i_out) / det;
        d_out  = (a11 * i_out - a21 * i_gate) / det;
        gate += d_gate;
        vout += d_out;

        // power-good comparator on the divider tap, trips referred to the reference
        // PG_RAW follows a decision that has lasted the comparator's response time. Below PG_ENABLE
        // the PBIAS-gated pull-down of ldo_pgcomp holds it low. The level is assumed, not measured.
        tap = pg_ratio * vsense - vref;
        if (tap > pg_rise_v - vref_v)
            pg_decision = 1'b1;
        else if (tap < pg_fall_v - vref_v)
            pg_decision = 1'b0;
        if (bias < PG_ENABLE) begin
            pg_decision = 1'b0;
            pg_raw      = 1'b0;
            pg_waited   = 0.0;
        end else if (pg_decision == pg_raw) begin
            pg_waited = 0.0;
        end else begin
            pg_waited += STEP;
            if (pg_waited >= (pg_decision ? pg_rise_delay_s : pg_fall_delay_s)) begin
                pg_raw    = pg_decision;
                pg_waited = 0.0;
            end
        end
    end

endmodule
