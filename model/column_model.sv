timeunit 1ns;
timeprecision 1ps;

module column_model (
    input  real        pixel [4],
    input  logic [3:0] row_sel,
    input  logic [2:0] dac_code,
    input  logic       track,
    output real        out,
    output real        hold,
    output real        vrefl
);

    // defaults: the model bench at tt, core extracted, on the core of commit 7e78d9a
    real time_step    = 20e-12;   // s
    real dac_unit     = 2.49259e-6; // A
    real sense_current = 14.6789e-6; // A, the input device's standing current
    real input_lag    = 1.41421e-9;  // s, its lag at half that current, beyond its dark one
    real gain         = 0.999666; // output over bus current
    real offset       = 51.7687e-9; // A, output current when dark
    real clamp        = 24.3725e-6; // A, output at a 40 uA pixel
    real r_load       = 15008.2;  // ohm
    real vrefl_level  = 0.550135; // V, dark
    real r_vrefl      = 97.119;  // ohm, vrefl buffer
    real tau_load     = 3.33762e-9; // s
    real tau_hold     = 187.069e-12; // s
    real slew_rise    = 2354.81;   // A/s
    real slew_fall    = 1992.18;   // A/s
    real bandwidth_0  = 117.715e6; // rad/s, dark
    real bandwidth_10 = 108.582e6; // rad/s at 10 uA
    real bandwidth_20 = 112.797e6; // rad/s at 20 uA
    real resonance_0  = 447.069e6; // rad/s, dark
    real resonance_10 = 430.013e6; // rad/s at 10 uA
    real resonance_20 = 485.127e6; // rad/s at 20 uA
    real quality_0    = 0.807831;
    real quality_10   = 0.776723;
    real quality_20   = 0.763064;
    real slow_share_0  = 12.5171e-6; // of the current's move, dark
    real slow_share_10 = 189.437e-6; // at 10 uA
    real slow_share_20 = 645.829e-6; // at 20 uA
    real slow_time    = 264.154e-9; // s
    real mid_share_0  = 21.2391e-3;
    real mid_share_10 = 15.6479e-3;
    real mid_share_20 = 16.0114e-3;
    real mid_time     = 13.4935e-9; // s
    real copy_lag     = 725.016e-12; // s, output copy

    real bus_current;
    real target;
    real current;  // loop's current, A
    real drive;    // integrator output, A
    real error;    // error that reaches the integrator, A
    real passed;   // error that the input device passes on a fall, A
    real starved;  // its mean over the step, A
    real lag;      // the input device's lag over the step, s
    real bus_charge; // charge that the bus holds while the input device is off, A s
    real rate;     // rate of the output current, A/s
    real slow;     // slow part of the output current, A
    real mid;      // mid part, A
    real copy;     // output copy's current, A
    real load;     // current through the load, A
    real bandwidth, resonance, quality;
    real next_drive, next_rate;
    real load_share, hold_share, slow_decay, mid_decay, copy_share;  // per time step

    task automatic read_parameters(input string file);
        int    fd, found;
        string name;
        real   value;
        logic [31:0] seen = '0;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "column_model: cannot open %s", file);
        while (!$feof(fd)) begin
            found = $fscanf(fd, " %s %f \n", name, value);
            if (found == -1) break;
            if (found != 2) $fatal(1, "column_model: %s: a line is not 'name value'", file);
            if (name == "time_step") begin time_step = value; seen[0] = 1'b1; end
            else if (name == "dac_unit") begin dac_unit = value; seen[1] = 1'b1; end
            else if (name == "gain") begin gain = value; seen[2] = 1'b1; end
            else if (name == "offset") begin offset = value; seen[3] = 1'b1; end
            else if (name == "clamp") begin clamp = value; seen[4] = 1'b1; end
            else if (name == "r_load") begin r_load = value; seen[5] = 1'b1; end
            else if (name == "vrefl") begin vrefl_level = value; seen[6] = 1'b1; end
            else if (name == "r_vrefl") begin r_vrefl = value; seen[7] = 1'b1; end
            else if (name == "tau_load") begin tau_load = value; seen[8] = 1'b1; end
            else if (name == "tau_hold") begin tau_hold = value; seen[9] = 1'b1; end
            else if (name == "slew_rise") begin slew_rise = value; seen[10] = 1'b1; end
            else if (name == "slew_fall") begin slew_fall = value; seen[11] = 1'b1; end
            else if (name == "bandwidth_0") begin bandwidth_0 = value; seen[12] = 1'b1; end
            else if (name == "bandwidth_10") begin bandwidth_10 = value; seen[13] = 1'b1; end
            else if (name == "bandwidth_20") begin bandwidth_20 = value; seen[14] = 1'b1; end
            else if (name == "resonance_0") begin resonance_0 = value; seen[15] = 1'b1; end
            else if (name == "resonance_10") begin resonance_10 = value; seen[16] = 1'b1; end
            else if (name == "resonance_20") begin resonance_20 = value; seen[17] = 1'b1; end
            else if (name == "quality_0") begin quality_0 = value; seen[18] = 1'b1; end
            else if (name == "quality_10") begin quality_10 = value; seen[19] = 1'b1; end
            else if (name == "quality_20") begin quality_20 = value; seen[20] = 1'b1; end
            else if (name == "sense_current") begin sense_current = value; seen[21] = 1'b1; end
            else if (name == "input_lag") begin input_lag = value; seen[22] = 1'b1; end
            else if (name == "slow_share_0") begin slow_share_0 = value; seen[23] = 1'b1; end
            else if (name == "slow_share_10") begin slow_share_10 = value; seen[24] = 1'b1; end
            else if (name == "slow_share_20") begin slow_share_20 = value; seen[25] = 1'b1; end
            else if (name == "slow_time") begin slow_time = value; seen[26] = 1'b1; end
            else if (name == "mid_share_0") begin mid_share_0 = value; seen[27] = 1'b1; end
            else if (name == "mid_share_10") begin mid_share_10 = value; seen[28] = 1'b1; end
            else if (name == "mid_share_20") begin mid_share_20 = value; seen[29] = 1'b1; end
            else if (name == "mid_time") begin mid_time = value; seen[30] = 1'b1; end
            else if (name == "copy_lag") begin copy_lag = value; seen[31] = 1'b1; end
            else $fatal(1, "column_model: %s: unknown parameter %s", file, name);
        end
        $fclose(fd);
        if (!(&seen)) $fatal(1, "column_model: %s: %0d of the %0d parameters are missing", file, $bits(seen) - $countones(seen), $bits(seen));
        if (!(time_step > 0 && r_load > 0 && tau_load > 0 && tau_hold > 0 && slew_rise > 0 && slew_fall > 0
              && bandwidth_0 > 0 && bandwidth_10 > 0 && bandwidth_20 > 0
              && resonance_0 > 0 && resonance_10 > 0 && resonance_20 > 0
              && quality_0 > 0 && quality_10 > 0 && quality_20 > 0 && sense_current > 0 && input_lag >= 0
              && slow_time > 0 && mid_time > 0 && copy_lag > 0))
            $fatal(1, "column_model: %s: a time, rate, frequency or current is not positive", file);
    endtask

    // quadratic through 0, 10 and 20 uA, smooth in the current, for a share that may change sign;
    // held beyond -10 and 30 uA, outside any current that the column carries
    function automatic real parabola(input real at_0, input real at_10, input real at_20, input real at);
        real share;
        share = at / 10e-6;
        if (share < -1.0) share = -1.0;
        if (share > 3.0) share = 3.0;
        return at_0 * (share - 1.0) * (share - 2.0) / 2.0 - at_10 * share * (share - 2.0)
               + at_20 * share * (share - 1.0) / 2.0;
    endfunction

    // the same quadratic in the logarithm, for a rate, frequency or quality
    function automatic real smooth(input real at_0, input real at_10, input real at_20, input real at);
        return $exp(parabola($ln(at_0), $ln(at_10), $ln(at_20), at));
    endfunction

    initial begin
        string file;
        if ($value$plusargs("params=%s", file)) read_parameters(file);

        load_share = 1.0 - $exp(-time_step / tau_load);
        hold_share = 1.0 - $exp(-time_step / tau_hold);
        slow_decay = $exp(-time_step / slow_time);
        mid_decay  = $exp(-time_step / mid_time);
        copy_share = 1.0 - $exp(-time_step / copy_lag);
        current = offset;
        drive   = offset;
        bus_charge = 0.0;
        passed  = 0.0;
        rate    = 0.0;
        slow    = 0.0;
        mid     = 0.0;
        copy    = offset;
        load    = offset;
        vrefl   = vrefl_level + r_vrefl * load;
        out     = vrefl + r_load * load;
        hold    = out;

        forever begin
            #(time_step * 1e9);

            // bus: selected pixels and the test dac
            bus_current = dac_code * dac_unit;
            for (int row = 0; row < 4; row++)
                if (row_sel[row] === 1'b1) bus_current += pixel[row];

            // closed loop: the error is integrated at the loop's bandwidth, and
            // the integrator drives the output current through the resonant pair
            target = gain * bus_current + offset;
            if (target > clamp) target = clamp;
            bandwidth = smooth(bandwidth_0, bandwidth_10, bandwidth_20, current);
            resonance = smooth(resonance_0, resonance_10, resonance_20, current);
            quality   = smooth(quality_0, quality_10, quality_20, current);
            // the input device carries its standing current less the error; its conductance
            // follows that current, so on a fall the bus takes the error first and hands it on
            // over a lag that grows as the device starves
            error = target - current;
            if (error < 0.0 || passed < 0.0) begin
                starved = 0.5 * (passed + (error > -sense_current ? error : -sense_current));
                if (starved > 0.0) starved = 0.0;
                lag = input_lag * -starved / (sense_current + starved);
                if (lag > 0.0) passed += (error - passed) * (1.0 - $exp(-time_step / lag));
                else passed = error;
                if (passed > 0.0) passed = 0.0;
                error = passed;
            end
            // and it carries no less than nothing: an error beyond its standing current charges
            // the bus, and node a slews until the bus is back
            if (bus_charge < 0.0 || error < -sense_current) begin
                bus_charge += (error + sense_current) * time_step;
                error = -sense_current;
                if (bus_charge > 0.0) begin
                    error += bus_charge / time_step;
                    bus_charge = 0.0;
                    passed = 0.0;
                end
            end
            next_drive = drive + bandwidth * error * time_step;
            next_rate = rate + (resonance * resonance * (next_drive - current)
                                - resonance / quality * rate) * time_step;
            // at a slew limit the rate is held there and the integrator stops
            if (next_rate > slew_rise) rate = slew_rise;
            else if (next_rate < -slew_fall) rate = -slew_fall;
            else begin
                rate = next_rate;
                drive = next_drive;
            end
            current += rate * time_step;

            // the slow and mid parts follow each move of the current and decay; the output copy
            // lags their sum, then the load, then the hold capacitor while tracking
            slow = (slow + parabola(slow_share_0, slow_share_10, slow_share_20, current) * rate * time_step) * slow_decay;
            mid = (mid + parabola(mid_share_0, mid_share_10, mid_share_20, current) * rate * time_step) * mid_decay;
            copy += (current + slow + mid - copy) * copy_share;
            load += (copy - load) * load_share;
            vrefl = vrefl_level + r_vrefl * load;
            out = vrefl + r_load * load;
            if (track) hold += (out - hold) * hold_share;
        end
    end

endmodule
