// Self-checking testbench of sar10_logic around the behavioural core

`timescale 1ns / 1ps

module sar10_logic_tb;

    localparam real PERIOD = 125.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real VCM = 0.6;
    localparam real VREFP = 1.2;
    localparam real GAIN = 0.98;
    localparam real OFFSET = 0.5e-3;
    localparam real LSB = 2.0 * (VREFP - VCM) / 512.0 * GAIN;
    localparam int RANDOM_CONVERSIONS = 1500;
    localparam int WEIGHT_CONVERSIONS = 200;
    localparam int MAX_CYCLES = 100000;
    localparam int SHOWN_FAILURES = 30;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b1;
    logic       CMP_P;
    logic       CMP_N;
    logic       SAMPLE;
    logic       COMP_CLK;
    logic [8:0] UP;
    logic [8:0] DN;
    logic [9:0] DOUT;
    logic       DONE;
    real        vinp = VCM;
    real        vinn = VCM;

    sar10_logic dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .CMP_P(CMP_P), .CMP_N(CMP_N),
        .SAMPLE(SAMPLE), .COMP_CLK(COMP_CLK), .UP(UP), .DN(DN), .DOUT(DOUT), .DONE(DONE)
    );

    sar10_core_model #(.VCM(VCM), .VREFP(VREFP), .GAIN(GAIN), .OFFSET(OFFSET)) core (
        .VINP(vinp), .VINN(vinn), .SAMPLE(SAMPLE), .COMP_CLK(COMP_CLK), .UP(UP), .DN(DN),
        .CMP_P(CMP_P), .CMP_N(CMP_N)
    );

    // The time of each rising edge is kept before the edge itself, so that no
    // process woken by the edge can see an old one.
    real last_rise = -1.0;
    real last_reset = -1.0;

    always begin
        #(HALF);
        last_rise = $realtime;
        CLK = 1'b1;
        #(HALF);
        CLK = 1'b0;
    end

    // Tally
    int checks = 0;
    int failures = 0;
    int conversions = 0;
    int aborts = 0;
    int cycles = 0;

    // Messages are only formatted for a failure, because most of the run's
    // time would otherwise go into strings.
    function automatic bit passes(input bit ok);
        checks++;
        return ok;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // Steps as the testbench knows them, copied into the core
    real up_p [0:8];
    real dn_p [0:8];
    real up_n [0:8];
    real dn_n [0:8];
    bit  nominal_weights;

    task automatic set_bit(input int bit_index, input real scale_p, input real scale_n);
        real weight;
        weight = 2.0 ** bit_index / 512.0 * GAIN;
        up_p[bit_index] = (VREFP - VCM) * weight * scale_p;
        dn_p[bit_index] = -VCM * weight * scale_p;
        up_n[bit_index] = -VCM * weight * scale_n;
        dn_n[bit_index] = (VREFP - VCM) * weight * scale_n;
        core.set_step(bit_index, up_p[bit_index], dn_p[bit_index], up_n[bit_index],
                      dn_n[bit_index]);
    endtask

    task automatic nominal_steps();
        for (int i = 0; i < 9; i++)
            set_bit(i, 1.0, 1.0);
        nominal_weights = 1'b1;
    endtask

    // Ideal successive approximation over the same steps, on the differential
    // residue, so that it shares no arithmetic with the core's two plates
    function automatic logic [9:0] ideal_code(input real positive, input real negative);
        real residue;
        logic [9:0] code;
        residue = positive - negative;
        code = 10'd0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            code[bit_index] = residue > OFFSET;
            if (bit_index > 0)
                residue += code[bit_index] ? dn_p[bit_index - 1] - dn_n[bit_index - 1]
                                           : up_p[bit_index - 1] - up_n[bit_index - 1];
        end
        return code;
    endfunction

    // Closed form of the nominal quantizer, a check on the reference itself
    function automatic int quantizer(input real differential);
        real position;
        int code;
        position = (differential - OFFSET) / LSB;
        code = $rtoi(position);
        if (real'(code) < position)
            code++;
        code += 511;
        if (code < 0)
            return 0;
        if (code > 1023)
            return 1023;
        return code;
    endfunction

    // Reference sequencer
    // cycle is -1 when idle, 0 to 9 while comparing and 10 to 15 while tracking.
    int         cycle = -1;
    bit         done_expected = 1'b0;
    logic [9:0] code_expected = 10'd0;
    logic [9:0] dout_held = 10'd0;
    real        sampled_p;
    real        sampled_n;
    event       stepped;
    event       sampled;

    always @(negedge RST_N) begin
        cycle = -1;
        done_expected = 1'b0;
        dout_held = 10'd0;
    end

    always @(posedge CLK) begin
        cycles++;
        if (RST_N !== 1'b1 || EN !== 1'b1) begin
            cycle = -1;
            done_expected = 1'b0;
            dout_held = 10'd0;
        end else if (cycle < 0) begin
            cycle = 10;
        end else begin
            done_expected = cycle == 9;
            cycle = (cycle + 1) % 16;
            if (cycle == 0) begin
                sampled_p = vinp;
                sampled_n = vinn;
                code_expected = ideal_code(vinp, vinn);
                -> sampled;
            end
        end
        -> stepped;
        if (cycles > MAX_CYCLES) begin
            checks++;
            fail($sformatf("no end after %0d cycles", MAX_CYCLES));
            report();
        end
    end

    function automatic logic [17:0] expected_bits();
        logic [8:0] up;
        logic [8:0] dn;
        up = 9'd0;
        dn = 9'd0;
        if (cycle >= 1 && cycle <= 9)
            for (int decision = 0; decision < cycle; decision++) begin
                up[8 - decision] = !code_expected[9 - decision];
                dn[8 - decision] = code_expected[9 - decision];
            end
        return {up, dn};
    endfunction

    // Outputs in the middle of each half cycle
    function automatic string place(input bit low_half);
        return $sformatf("cycle %0d, %s half", cycle, low_half ? "low" : "high");
    endfunction

    task automatic check_outputs(input bit low_half);
        logic [17:0] bits;
        bits = expected_bits();
        if (!passes(SAMPLE === (cycle >= 10)))
            fail($sformatf("SAMPLE %b in %s", SAMPLE, place(low_half)));
        if (!passes(COMP_CLK === (low_half && cycle >= 0 && cycle <= 9)))
            fail($sformatf("COMP_CLK %b in %s", COMP_CLK, place(low_half)));
        if (!passes(DONE === done_expected))
            fail($sformatf("DONE %b in %s", DONE, place(low_half)));
        if (!passes({UP, DN} === bits))
            fail($sformatf("UP %b DN %b in %s, expected %b %b", UP, DN, place(low_half),
                           bits[17:9], bits[8:0]));

        // A wrong code counts once, and DOUT must then hold what was published.
        if (done_expected && !low_half) begin
            conversions++;
            if (!passes(DOUT === code_expected))
                fail($sformatf("code %0d for %0d at VINP %.6f VINN %.6f", DOUT, code_expected,
                               sampled_p, sampled_n));
            dout_held = DOUT;
        end else if (!passes(DOUT === dout_held)) begin
            fail($sformatf("DOUT %0d in %s, held %0d", DOUT, place(low_half), dout_held));
        end
    endtask

    always @(posedge CLK) begin
        #(HALF / 2.0);
        check_outputs(1'b0);
    end

    always @(negedge CLK) begin
        #(HALF / 2.0);
        check_outputs(1'b1);
    end

    // Events between the sample points
    real sample_rise = -1.0;
    real done_rise = -1.0;

    function automatic bit at_rise();
        return $realtime == last_rise;
    endfunction

    function automatic bit at_reset();
        return $realtime == last_reset;
    endfunction

    // Levels are judged a picosecond after a change, once every output that
    // moves at this instant has moved.
    always @(SAMPLE or UP or DN) begin
        #0.001;
        if (!passes((UP & DN) === 9'd0))
            fail($sformatf("UP %b and DN %b on one bit", UP, DN));
        if (RST_N === 1'b0 || SAMPLE === 1'b1 || (EN === 1'b0 && cycle < 0))
            if (!passes((UP | DN) === 9'd0))
                fail($sformatf("UP %b DN %b in reset, with EN low or while tracking", UP, DN));
    end

    always @(SAMPLE) begin
        if (!passes(at_rise() || (at_reset() && SAMPLE === 1'b0)))
            fail($sformatf("SAMPLE %b away from a rising edge", SAMPLE));
        if (SAMPLE === 1'b1)
            sample_rise = $realtime;
        else if (SAMPLE === 1'b0 && at_rise() && EN === 1'b1 && sample_rise >= 0.0)
            if (!passes($realtime - sample_rise == 6.0 * PERIOD))
                fail($sformatf("track of %.2f cycles", ($realtime - sample_rise) / PERIOD));
    end

    always @(posedge COMP_CLK)
        if (!passes(CLK === 1'b0 && cycle >= 0 && cycle <= 9))
            fail($sformatf("COMP_CLK rises with CLK %b in cycle %0d", CLK, cycle));

    always @(negedge COMP_CLK)
        if (!passes(at_rise() || at_reset()))
            fail("COMP_CLK falls away from a rising edge");

    always @(UP or DN or DOUT)
        if (!passes(at_rise() || at_reset()))
            fail("UP, DN or DOUT change away from a rising edge");

    always @(DONE) begin
        if (!passes(at_rise() || at_reset()))
            fail($sformatf("DONE %b away from a rising edge", DONE));
        if (DONE === 1'b1) begin
            done_rise = $realtime;
            if (!passes(done_expected))
                fail("DONE without a whole conversion");
        end else if (DONE === 1'b0 && done_rise >= 0.0 && !at_reset()) begin
            if (!passes($realtime - done_rise == PERIOD))
                fail($sformatf("DONE high for %.1f cycles", ($realtime - done_rise) / PERIOD));
        end
    end

    // Stimulus
    int seed = 20261221;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    // Sets the input and returns once it has been sampled
    task automatic convert(input real differential);
        real common;
        common = uniform(-0.05, 0.05);
        vinp = VCM + common + differential / 2.0;
        vinn = VCM + common - differential / 2.0;
        if (nominal_weights)
            if (!passes(ideal_code(vinp, vinn) == quantizer(vinp - vinn)))
                fail($sformatf("reference code %0d, quantizer %0d at %.6f V",
                               ideal_code(vinp, vinn), quantizer(vinp - vinn), vinp - vinn));
        @(sampled);
        #20;
    endtask

    task automatic wait_cycle(input int wanted);
        while (cycle != wanted)
            @(stepped);
    endtask

    // Changes steps only while tracking, so that no conversion sees two sets
    task automatic unequal_bit(input int bit_index, input real scale_p, input real scale_n);
        wait_cycle(12);
        nominal_steps();
        set_bit(bit_index, scale_p, scale_n);
        nominal_weights = 1'b0;
    endtask

    task automatic weight_run();
        for (int i = -40; i <= 40; i++)
            convert((i + 0.3) * LSB);
        for (int i = -12; i <= 12; i++)
            convert((i * 64 + 0.5) * LSB);
        for (int i = 0; i < WEIGHT_CONVERSIONS; i++)
            convert(uniform(-1.25, 1.25));
    endtask

    // Asynchronous reset at a point of a given cycle, two edges long
    task automatic reset_in(input int at_cycle, input real into);
        wait_cycle(at_cycle);
        #(into);
        aborts++;
        last_reset = $realtime;
        RST_N = 1'b0;
        #1;
        if (!passes({SAMPLE, COMP_CLK, UP, DN, DOUT, DONE} === 31'd0))
            fail($sformatf("outputs %b just after reset",
                           {SAMPLE, COMP_CLK, UP, DN, DOUT, DONE}));
        repeat (2) @(posedge CLK);
        @(negedge CLK);
        #(HALF / 3.0);
        RST_N = 1'b1;
    endtask

    // EN low at a point of a given cycle, for a number of rising edges
    task automatic disable_in(input int at_cycle, input real into, input int edges);
        wait_cycle(at_cycle);
        #(into);
        aborts++;
        EN = 1'b0;
        repeat (edges) @(posedge CLK);
        #(HALF * 0.4);
        EN = 1'b1;
    endtask

    // Misuse of the core, on an instance of its own
    real        probe_p = 0.62;
    real        probe_n = 0.58;
    logic       probe_sample = 1'b1;
    logic       probe_clock = 1'b0;
    logic [8:0] probe_up = 9'd0;
    logic [8:0] probe_dn = 9'd0;
    logic       probe_cmp_p;
    logic       probe_cmp_n;

    sar10_core_model #(.VCM(VCM), .VREFP(VREFP), .GAIN(GAIN)) probe (
        .VINP(probe_p), .VINN(probe_n), .SAMPLE(probe_sample), .COMP_CLK(probe_clock),
        .UP(probe_up), .DN(probe_dn), .CMP_P(probe_cmp_p), .CMP_N(probe_cmp_n)
    );

    task automatic probe_decision(input logic expected, input string what);
        probe_clock = 1'b1;
        #10;
        probe_clock = 1'b0;
        if (!passes(probe_cmp_p === expected && probe_cmp_n === !expected))
            fail($sformatf("core model gives %b %b %s", probe_cmp_p, probe_cmp_n, what));
        #10;
    endtask

    task automatic probe_sampling();
        probe_up = 9'd0;
        probe_dn = 9'd0;
        probe_sample = 1'b1;
        #10;
        probe_sample = 1'b0;
        #10;
    endtask

    task automatic probe_misuse();
        int reported;
        $display("Core model misuse, four error messages expected:");
        probe_sampling();
        probe_decision(1'b1, "on +40 mV");
        probe_dn[8] = 1'b1;
        #10;
        probe_decision(1'b0, "after DN8");

        reported = probe.errors;
        probe_up[3] = 1'b1;
        probe_dn[3] = 1'b1;
        #1;
        if (!passes(probe.errors == reported + 1 && probe_cmp_p === 1'bx && probe_cmp_n === 1'bx))
            fail("core model quiet on UP and DN of one bit");
        probe_dn[3] = 1'b0;
        #10;
        probe_decision(1'bx, "after UP and DN of one bit");
        probe_sampling();
        probe_decision(1'b1, "after a clean sampling");

        probe_up = 9'b0_0000_1x00;
        #1;
        if (!passes(probe.errors == reported + 2 && probe_cmp_p === 1'bx))
            fail("core model quiet on an unknown UP");
        probe_sampling();
        probe_sample = 1'bx;
        #1;
        if (!passes(probe.errors == reported + 3 && probe_cmp_p === 1'bx))
            fail("core model quiet on an unknown SAMPLE");
        probe_sampling();
        probe_clock = 1'bx;
        #1;
        if (!passes(probe.errors == reported + 4 && probe_cmp_p === 1'bx))
            fail("core model quiet on an unknown COMP_CLK");
        probe_clock = 1'b0;
    endtask

    task automatic report();
        if (!passes(core.errors == 0))
            fail($sformatf("%0d errors of the core model", core.errors));
        $display("checks = %0d", checks);
        $display("conversions = %0d", conversions);
        $display("aborts = %0d", aborts);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        // Power-on reset a step after time 0
        #1;
        last_reset = $realtime;
        RST_N = 1'b0;
        nominal_steps();
        #(PERIOD * 3);
        RST_N = 1'b1;

        // Extremes and the major transitions
        convert(0.0);
        convert(1.2);
        convert(-1.2);
        convert(512.0 * LSB);
        convert(-512.0 * LSB);
        convert(1.6);
        convert(-1.6);
        for (int code = 1; code < 1024; code++)
            if (code % 64 == 0 || code == 1 || code == 1023 || (code & (code - 1)) == 0
                    || ((1024 - code) & (1023 - code)) == 0) begin
                convert((code - 512 - 0.98) * LSB + OFFSET);
                convert((code - 512 - 0.5) * LSB + OFFSET);
                convert((code - 512 - 0.02) * LSB + OFFSET);
                convert((code - 512 + 0.02) * LSB + OFFSET);
                convert((code - 512 + 0.5) * LSB + OFFSET);
                convert((code - 512 + 0.98) * LSB + OFFSET);
            end

        // Random over the range and beyond
        for (int i = 0; i < RANDOM_CONVERSIONS; i++)
            convert(uniform(-1.35, 1.35));

        // Unequal weights, each bit heavy then light, and one side alone
        unequal_bit(8, 1.012, 1.012);
        weight_run();
        unequal_bit(8, 0.988, 0.988);
        weight_run();
        unequal_bit(5, 1.06, 1.06);
        weight_run();
        unequal_bit(5, 0.94, 0.94);
        weight_run();
        unequal_bit(7, 1.02, 1.0);
        weight_run();
        wait_cycle(12);
        nominal_steps();

        // Reset in the middle of a conversion and elsewhere
        convert(0.3);
        reset_in(0, 70.0);
        convert(-0.4);
        reset_in(1, 20.0);
        convert(0.5);
        reset_in(4, 90.0);
        convert(-0.6);
        reset_in(9, 100.0);
        convert(0.7);
        reset_in(10, 10.0);
        convert(-0.8);
        reset_in(13, 40.0);
        convert(0.1);
        convert(0.2);

        // EN low in the middle of a conversion, for one edge or longer
        disable_in(0, 80.0, 1);
        convert(-0.1);
        disable_in(3, 30.0, 4);
        convert(0.25);
        disable_in(8, 70.0, 1);
        convert(-0.25);
        disable_in(9, 100.0, 2);
        convert(0.9);
        disable_in(10, 20.0, 3);
        convert(-0.9);
        disable_in(14, 100.0, 12);
        convert(0.05);
        convert(-0.05);

        // EN low across a reset
        wait_cycle(5);
        #30;
        EN = 1'b0;
        #(PERIOD * 2);
        last_reset = $realtime;
        RST_N = 1'b0;
        #(PERIOD * 2);
        RST_N = 1'b1;
        #(PERIOD * 3);
        EN = 1'b1;
        convert(0.45);
        convert(-0.45);
        wait_cycle(11);

        probe_misuse();
        report();
    end

endmodule
