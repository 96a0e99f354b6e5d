// Behavioural view of the SAR10 analog core for logic and SoC simulation, kept
// out of the Verilator build. The top plates track VINP and VINN while SAMPLE is
// high, hold them at its fall and then move by each bit's own step for UP or DN.
// Each rising edge of COMP_CLK gives a decision after DECISION_DELAY, held until
// the next one as the core's SR latch does. Misuse is reported and leaves CMP_P
// and CMP_N unknown until a clean sampling, so that it never becomes a quiet code.

`timescale 1ns / 1ps

module sar10_core_model #(
    parameter real VCM            = 0.6,
    parameter real VREFP          = 1.2,
    parameter real GAIN           = 0.98,  // Ctot / (Ctot + Cp)
    parameter real OFFSET         = 0.0,   // V, at the top plates
    parameter real DECISION_DELAY = 5.0    // ns
) (
    input  real        VINP,
    input  real        VINN,
    input  logic       SAMPLE,
    input  logic       COMP_CLK,
    input  logic [8:0] UP,
    input  logic [8:0] DN,
    output logic       CMP_P,
    output logic       CMP_N
);

    // Top-plate steps of each bit, in volts
    real up_p [0:8];
    real dn_p [0:8];
    real up_n [0:8];
    real dn_n [0:8];

    real         held_p;
    real         held_n;
    logic        plates_known;
    logic        sample_before;
    logic [17:0] unknown_before;
    int          errors;
    int          ticket;

    // Nominal steps
    initial begin
        for (int i = 0; i < 9; i++) begin
            up_p[i] = (VREFP - VCM) * 2.0 ** i / 512.0 * GAIN;
            dn_p[i] = -VCM * 2.0 ** i / 512.0 * GAIN;
            up_n[i] = -VCM * 2.0 ** i / 512.0 * GAIN;
            dn_n[i] = (VREFP - VCM) * 2.0 ** i / 512.0 * GAIN;
        end
        held_p = 0.0;
        held_n = 0.0;
        plates_known = 1'b0;
        sample_before = 1'b1;
        unknown_before = {18{1'b1}};
        errors = 0;
        ticket = 0;
        CMP_P = 1'bx;
        CMP_N = 1'bx;
    end

    task automatic set_step(input int bit_index, input real step_up_p, input real step_dn_p,
                            input real step_up_n, input real step_dn_n);
        up_p[bit_index] = step_up_p;
        dn_p[bit_index] = step_dn_p;
        up_n[bit_index] = step_up_n;
        dn_n[bit_index] = step_dn_n;
    endtask

    function automatic real top_p();
        real level;
        if (SAMPLE)
            return VINP - VCM;
        level = held_p;
        for (int i = 0; i < 9; i++)
            if (UP[i])
                level += up_p[i];
            else if (DN[i])
                level += dn_p[i];
        return level;
    endfunction

    function automatic real top_n();
        real level;
        if (SAMPLE)
            return VINN - VCM;
        level = held_n;
        for (int i = 0; i < 9; i++)
            if (UP[i])
                level += up_n[i];
            else if (DN[i])
                level += dn_n[i];
        return level;
    endfunction

    function automatic logic [17:0] unknown_controls(input logic [17:0] controls);
        for (int i = 0; i < 18; i++)
            unknown_controls[i] = $isunknown(controls[i]);
    endfunction

    // A new ticket drops any decision still in its delay.
    task automatic misuse(input string what);
        errors++;
        $error("sar10_core_model: %s, comparator outputs unknown", what);
        ticket++;
        plates_known = 1'b0;
        CMP_P = 1'bx;
        CMP_N = 1'bx;
    endtask

    // Misuse
    // Only a bit that turns unknown after it was known is reported. The logic's
    // outputs start unknown and all become known in one time step, in any
    // order, so a bit that is still unknown beside a known one is no misuse.
    always @(UP or DN) begin
        if ($isunknown(UP) || $isunknown(DN)) begin
            if ((unknown_controls({UP, DN}) & ~unknown_before) != 18'd0)
                misuse($sformatf("unknown UP %b or DN %b", UP, DN));
        end else if ((UP & DN) != 9'd0) begin
            misuse($sformatf("UP and DN both high on bits %b", UP & DN));
        end
        unknown_before = unknown_controls({UP, DN});
    end

    always @(COMP_CLK)
        if ($isunknown(COMP_CLK))
            misuse("unknown COMP_CLK");

    // Track and hold
    // SAMPLE counts as high before its first event, so that its first fall
    // holds the plates. After an unknown SAMPLE only a known high brings them
    // back.
    always @(SAMPLE) begin
        if ($isunknown(SAMPLE)) begin
            misuse("unknown SAMPLE");
        end else if ((SAMPLE || sample_before === 1'b1) && !$isunknown({UP, DN})
                     && (UP & DN) == 9'd0) begin
            if (!SAMPLE) begin
                held_p = VINP - VCM;
                held_n = VINN - VCM;
            end
            plates_known = 1'b1;
        end
        sample_before = SAMPLE;
    end

    // Decision
    always @(posedge COMP_CLK) begin
        if (COMP_CLK === 1'b1)
            decide();
    end

    task automatic decide();
        logic decision;
        int   mine;
        ticket++;
        mine = ticket;
        if (plates_known && !$isunknown(SAMPLE))
            decision = (top_p() - top_n() > OFFSET);
        else
            decision = 1'bx;
        fork
            begin
                #(DECISION_DELAY);
                if (mine == ticket) begin
                    CMP_P = decision;
                    CMP_N = !decision;
                end
            end
        join_none
    endtask

endmodule
