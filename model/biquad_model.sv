`timescale 1ns / 1ps

// SKEW_NS delays the section's steps behind a driving section's, so that it reads its vin after the
// driving section has stepped to the same instant; its clk and rst_n must come with the same delay
module biquad_model #(
    parameter real   STEP_NS        = 625.0,
    parameter real   PHC_DELAY_NS   = 156.25,
    parameter real   SKEW_NS        = 0.0,
    parameter bit    COMPARATOR     = 1'b1,
    parameter string PARAMETERS_ARG = "parameters"
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,
    input  real  vth,
    output real  v1,
    output real  out,
    output logic hit
);

    localparam real TWO_PI = 6.283185307179586;
    localparam int  PARAMETERS = 28;

    // capacitors in fF, each with the wiring that acts as part of it
    real c_a, alpha1, alpha6, c_b, alpha23, alpha4, alpha5;

    // wiring couplings in fF
    real v1_sum2, out_sum1, alpha1l_sum1, alpha23l_sum2, alpha4l_sum2, alpha5l_sum2;

    // amplifiers: gain, unity-gain bandwidth, offset, swing (V from vcm)
    real gain1, omega1, offset1, low1, high1;
    real gain2, omega2, offset2, low2, high2;

    // feedback factor of each amplifier in each phase
    real beta1_ph1, beta1_ph2, beta2_ph1, beta2_ph2;

    real trip;

    // whole capacitance on each summing node in each phase, from the feedback factors
    real total1_ph1, total1_ph2, total2_ph1, total2_ph2;

    // charge on each summing node, sum over its capacitors of C (v_sum - v_plate), in fF V
    real charge1, charge2;

    logic phase2;
    logic clear, clear_inputs, release_armed;
    real  last_time, vin_last;

    // parameter file

    reg [8*32-1:0] name;
    real           value;
    integer        file, status;
    logic [PARAMETERS-1:0] seen;
    reg [8*256-1:0] path;

    task automatic take(input reg [8*32-1:0] key, input real number);
        case (key)
            "c_a":             begin c_a = number; seen[0] = 1'b1; end
            "alpha1":          begin alpha1 = number; seen[1] = 1'b1; end
            "alpha6":          begin alpha6 = number; seen[2] = 1'b1; end
            "c_b":             begin c_b = number; seen[3] = 1'b1; end
            "alpha23":         begin alpha23 = number; seen[4] = 1'b1; end
            "alpha4":          begin alpha4 = number; seen[5] = 1'b1; end
            "alpha5":          begin alpha5 = number; seen[6] = 1'b1; end
            "v1_sum2":         begin v1_sum2 = number; seen[7] = 1'b1; end
            "out_sum1":        begin out_sum1 = number; seen[8] = 1'b1; end
            "alpha1l_sum1":    begin alpha1l_sum1 = number; seen[9] = 1'b1; end
            "alpha23l_sum2":   begin alpha23l_sum2 = number; seen[10] = 1'b1; end
            "alpha4l_sum2":    begin alpha4l_sum2 = number; seen[11] = 1'b1; end
            "alpha5l_sum2":    begin alpha5l_sum2 = number; seen[12] = 1'b1; end
            "ota1_gain":       begin gain1 = number; seen[13] = 1'b1; end
            "ota1_gbw_hz":     begin omega1 = TWO_PI * number * 1e-9; seen[14] = 1'b1; end
            "ota1_offset":     begin offset1 = number; seen[15] = 1'b1; end
            "ota1_swing_low":  begin low1 = number; seen[16] = 1'b1; end
            "ota1_swing_high": begin high1 = number; seen[17] = 1'b1; end
            "ota2_gain":       begin gain2 = number; seen[18] = 1'b1; end
            "ota2_gbw_hz":     begin omega2 = TWO_PI * number * 1e-9; seen[19] = 1'b1; end
            "ota2_offset":     begin offset2 = number; seen[20] = 1'b1; end
            "ota2_swing_low":  begin low2 = number; seen[21] = 1'b1; end
            "ota2_swing_high": begin high2 = number; seen[22] = 1'b1; end
            "ota1_ph1_beta":   begin beta1_ph1 = number; seen[23] = 1'b1; end
            "ota1_ph2_beta":   begin beta1_ph2 = number; seen[24] = 1'b1; end
            "ota2_ph1_beta":   begin beta2_ph1 = number; seen[25] = 1'b1; end
            "ota2_ph2_beta":   begin beta2_ph2 = number; seen[26] = 1'b1; end
            "trip":            if (COMPARATOR) begin trip = number; seen[27] = 1'b1; end
                               else $fatal(1, "%m: unknown parameter %0s", key);
            default: $fatal(1, "%m: unknown parameter %0s", key);
        endcase
    endtask


    // Icarus can't read into a string variable with $fscanf or switch on one, so each name is read
    // into a packed vector
    initial begin
        seen = '0;
        if (!$value$plusargs({PARAMETERS_ARG, "=%s"}, path))
            $fatal(1, "%m: no +%0s=FILE", PARAMETERS_ARG);
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%m: can't open %0s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %f\n", name, value);
            if (status == 2)
                take(name, value);
            else if (status != -1)
                $fatal(1, "%m: a line of %0s is not a name and a number", path);
        end
        $fclose(file);
        // a section without the comparator takes no trip point
        if (!COMPARATOR)
            seen[27] = 1'b1;
        if (!(&seen))
            $fatal(1, "%m: parameters missing from %0s (%b)", path, seen);

        total1_ph1 = c_a / beta1_ph1;
        total1_ph2 = c_a / beta1_ph2;
        total2_ph1 = (c_b + alpha23 + alpha23l_sum2) / beta2_ph1;
        total2_ph2 = (c_b + alpha5l_sum2) / beta2_ph2;
        // a little below the capacitors alone is rounding
        if (total1_ph1 < (c_a + alpha6 + out_sum1 + alpha1l_sum1) * 0.999999
                || total1_ph2 < (c_a + alpha6 + alpha1 + out_sum1 + alpha1l_sum1) * 0.999999
                || total2_ph1 < (c_b + alpha23 + alpha4 + alpha5 + alpha23l_sum2 + alpha4l_sum2 + alpha5l_sum2
                                 + v1_sum2) * 0.999999
                || total2_ph2 < (c_b + alpha23l_sum2 + alpha4l_sum2 + alpha5l_sum2 + v1_sum2) * 0.999999)
            $fatal(1, "%m: a feedback factor leaves less capacitance on a summing node than its capacitors");

        phase2 = 1'b0;
        clear = 1'b1;
        clear_inputs = 1'b1;
        release_armed = 1'b0;
        charge1 = 0.0;
        charge2 = 0.0;
        v1 = held(offset1, gain1);
        out = held(offset2, gain2);
        hit = 1'b0;
        last_time = 0.0;
        vin_last = 0.0;
    end

    // amplifier in unity feedback through the clear
    function automatic real held(input real offset, input real gain);
        held = offset * gain / (gain + 1.0);
    endfunction

    function automatic real clip(input real level, input real low, input real high);
        clip = level < low ? low : (level > high ? high : level);
    endfunction

    // sum over the capacitors on each summing node of C v_plate, and the node's whole capacitance

    function automatic real plates1(input logic in_ph2, input real v1_level, input real out_level, input real feed);
        plates1 = c_a * v1_level + alpha6 * feed + out_sum1 * out_level
                  + (in_ph2 ? (alpha1 + alpha1l_sum1) * out_level : 0.0);
    endfunction

    function automatic real plates2(input logic in_ph2, input real v1_level, input real out_level, input real input_level);
        if (in_ph2)
            plates2 = (c_b + alpha5l_sum2) * out_level + (alpha23l_sum2 + v1_sum2) * v1_level
                      + alpha4l_sum2 * input_level;
        else
            plates2 = (c_b + alpha23 + alpha23l_sum2) * out_level + v1_sum2 * v1_level;
    endfunction

    function automatic real total1(input logic in_ph2);
        total1 = in_ph2 ? total1_ph2 : total1_ph1;
    endfunction

    function automatic real total2(input logic in_ph2);
        total2 = in_ph2 ? total2_ph2 : total2_ph1;
    endfunction

    // output level at which the amplifier holds its summing node at its offset, with finite gain,
    // for a node of charge q, capacitance total, feedback capacitance feedback and other plates rest
    function automatic real target(input real q, input real rest, input real total, input real feedback,
                                   input real offset, input real gain);
        target = (offset - (q + rest) / total) / (feedback / total + 1.0 / gain);
    endfunction

    // single-pole settling over h ns towards a target that moves linearly from start to finish
    function automatic real settle(input real level, input real start, input real finish, input real h,
                                   input real tau);
        real slope;
        slope = (finish - start) / h;
        settle = finish - slope * tau + (level - start + slope * tau) * $exp(-h / tau);
    endfunction

    // amplifiers from last_time to now, with vin linear in between

    task automatic catch_up;
        real h, vin_now, feed_start, feed_end, feedback1, feedback2, tau1, tau2;
        real start1, finish1, start2, finish2, v1_start, out_start, v1_next, out_next;
        h = $realtime - last_time;
        vin_now = vin;
        if (h > 0.0) begin
            if (clear) begin
                v1 = clip(held(offset1, gain1), low1, high1);
                out = clip(held(offset2, gain2), low2, high2);
            end else begin
                v1_start = v1;
                out_start = out;
                feed_start = clear_inputs ? 0.0 : vin_last;
                feed_end = clear_inputs ? 0.0 : vin_now;
                feedback1 = c_a;
                feedback2 = phase2 ? c_b + alpha5l_sum2 : c_b + alpha23 + alpha23l_sum2;
                tau1 = 1.0 / (omega1 * (feedback1 / total1(phase2) + 1.0 / gain1));
                tau2 = 1.0 / (omega2 * (feedback2 / total2(phase2) + 1.0 / gain2));

                // OTA1 with out held, then OTA2 with v1 moving, then OTA1 again with out moving
                start1 = target(charge1, plates1(phase2, 0.0, out_start, feed_start), total1(phase2), feedback1,
                                offset1, gain1);
                finish1 = target(charge1, plates1(phase2, 0.0, out_start, feed_end), total1(phase2), feedback1,
                                 offset1, gain1);
                v1_next = clip(settle(v1_start, start1, finish1, h, tau1), low1, high1);
                start2 = target(charge2, plates2(phase2, v1_start, 0.0, vin_last),
                                total2(phase2), feedback2, offset2, gain2);
                finish2 = target(charge2, plates2(phase2, v1_next, 0.0, vin_now), total2(phase2), feedback2,
                                 offset2, gain2);
                out_next = clip(settle(out_start, start2, finish2, h, tau2), low2, high2);
                finish1 = target(charge1, plates1(phase2, 0.0, out_next, feed_end), total1(phase2), feedback1,
                                 offset1, gain1);
                v1 = clip(settle(v1_start, start1, finish1, h, tau1), low1, high1);
                out = out_next;
            end
            last_time = $realtime;
        end
        vin_last = vin_now;
    endtask

    function automatic real summing1(input logic in_ph2);
        summing1 = (charge1 + plates1(in_ph2, v1, out, clear_inputs ? 0.0 : vin)) / total1(in_ph2);
    endfunction

    function automatic real summing2(input logic in_ph2);
        summing2 = (charge2 + plates2(in_ph2, v1, out, vin)) / total2(in_ph2);
    endfunction

    generate
        if (SKEW_NS > 0.0) begin : skewed
            initial begin
                #(SKEW_NS);
                forever #(STEP_NS) catch_up();
            end
        end else begin : aligned
            always #(STEP_NS) catch_up();
        end
    endgenerate

    // clear
    // rst_n low sets the clear at once; it is released on the first falling clk edge after rst_n has
    // been seen high during a ph2, and alpha6 keeps its plate at vcm until the comparator clock after it
    always @(negedge rst_n) begin
        catch_up();
        clear = 1'b1;
        clear_inputs = 1'b1;
        release_armed = 1'b0;
        v1 = clip(held(offset1, gain1), low1, high1);
        out = clip(held(offset2, gain2), low2, high2);
    end

    always @(posedge rst_n)
        if (!clk)
            release_armed = 1'b1;

    // rising edge: ph2 ends, ph1 begins
    always @(posedge clk) begin
        real sampled23, sampled4, sampled5;
        catch_up();

        // alpha1's right plate leaves sum1 with the charge of ph2
        charge1 = charge1 - alpha1 * (summing1(1'b1) - out);

        // OTA2's switched capacitors take their samples against vcm and join sum2
        sampled23 = -alpha23 * v1;
        sampled4 = -alpha4 * vin;
        sampled5 = -alpha5 * out;
        charge2 = charge2 + sampled23 + sampled4 + sampled5;
        phase2 = 1'b0;
    end

    // falling edge: ph1 ends, ph2 begins
    always @(negedge clk) begin
        real node;
        catch_up();

        // the switched capacitors leave sum2 with the charge of ph1
        node = summing2(1'b0);
        charge2 = charge2 - alpha23 * (node - out) - alpha4 * node - alpha5 * node;

        // the clear opens just after the edge, with alpha1 off sum1 and OTA2's left plates still in ph1
        if (clear && release_armed) begin
            charge1 = total1_ph1 * v1 - plates1(1'b0, v1, out, 0.0);
            charge2 = total2_ph2 * out - ((c_b + alpha23l_sum2) * out + v1_sum2 * v1);
            clear = 1'b0;
        end

        // alpha1 joins sum1 empty, from vcm on both plates
        phase2 = 1'b1;
        if (rst_n)
            release_armed = 1'b1;
    end

    // comparator clock
    always @(negedge clk) begin
        #(PHC_DELAY_NS);
        catch_up();
        if (!clear)
            clear_inputs = 1'b0;
        if (COMPARATOR)
            hit = (out - vth) > trip;
    end

endmodule
