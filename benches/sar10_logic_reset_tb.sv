// Reset test of sar10_logic, every output bit checked for X or Z once reset is applied

`timescale 1ns / 1ps

module sar10_logic_reset_tb;

    localparam real PERIOD = 125.0;
    localparam real HALF = PERIOD / 2.0;
    localparam int RESET_EDGES = 3;
    localparam int RUN_EDGES = 60;

    logic CLK = 1'b0;
    logic EN = 1'b1;
    real  vinp = 0.9;
    real  vinn = 0.3;

    always #(HALF) CLK = !CLK;

    int checks = 0;
    int unknowns = 0;
    bit reset_applied = 1'b0;

    // Power-on reset
    // RST_N must not be low at time 0, or no negedge reaches the logic and its
    // outputs stay unknown until the first clock edge. One instance starts with
    // RST_N high and one with it unknown, and both are pulled low a step later.
    logic rst_n_high = 1'b1;
    logic rst_n_unknown = 1'bx;

    initial begin
        #1;
        rst_n_high = 1'b0;
        rst_n_unknown = 1'b0;
        #1;
        reset_applied = 1'b1;
        starts_high.sweep();
        starts_unknown.sweep();
        repeat (RESET_EDGES) @(posedge CLK);
        @(negedge CLK);
        #(HALF / 3.0);
        rst_n_high = 1'b1;
        rst_n_unknown = 1'b1;
        repeat (RUN_EDGES) @(posedge CLK);
        #(HALF / 2.0);
        checks = starts_high.sweeps + starts_unknown.sweeps;
        unknowns = $countones(starts_high.bad) + $countones(starts_unknown.bad);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // Each instance counts its output bits that were ever unknown after reset.
    sar10_logic_reset_probe starts_high (
        .CLK(CLK), .RST_N(rst_n_high), .EN(EN), .VINP(vinp), .VINN(vinn),
        .armed(reset_applied)
    );
    sar10_logic_reset_probe starts_unknown (
        .CLK(CLK), .RST_N(rst_n_unknown), .EN(EN), .VINP(vinp), .VINN(vinn),
        .armed(reset_applied)
    );

    // Every half cycle once reset is applied
    always @(posedge CLK or negedge CLK) begin
        #(HALF / 2.0);
        if (reset_applied) begin
            starts_high.sweep();
            starts_unknown.sweep();
        end
    end

endmodule

module sar10_logic_reset_probe (
    input logic CLK,
    input logic RST_N,
    input logic EN,
    input real  VINP,
    input real  VINN,
    input logic armed
);

    logic       CMP_P;
    logic       CMP_N;
    logic       SAMPLE;
    logic       COMP_CLK;
    logic [8:0] UP;
    logic [8:0] DN;
    logic [9:0] DOUT;
    logic       DONE;

    sar10_logic dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .CMP_P(CMP_P), .CMP_N(CMP_N),
        .SAMPLE(SAMPLE), .COMP_CLK(COMP_CLK), .UP(UP), .DN(DN), .DOUT(DOUT), .DONE(DONE)
    );

    sar10_core_model core (
        .VINP(VINP), .VINN(VINN), .SAMPLE(SAMPLE), .COMP_CLK(COMP_CLK), .UP(UP), .DN(DN),
        .CMP_P(CMP_P), .CMP_N(CMP_N)
    );

    logic [30:0] bad = 31'd0;
    int          sweeps = 0;

    function automatic logic [30:0] outputs();
        return {SAMPLE, COMP_CLK, UP, DN, DOUT, DONE};
    endfunction

    task automatic sweep();
        logic [30:0] value;
        value = outputs();
        sweeps++;
        for (int i = 0; i < 31; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) begin
                if (!bad[i])
                    $display("unknown output bit %0d (%b) of %m at %0.1f ns", i, value,
                             $realtime);
                bad[i] = 1'b1;
            end
    endtask

    // And at every change of an output
    always @(SAMPLE or COMP_CLK or UP or DN or DOUT or DONE)
        if (armed)
            sweep();

endmodule
