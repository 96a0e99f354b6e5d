// SAR controller for the SAR10 converter.
//
// A four-bit phase counter runs sixteen CLK cycles a conversion: cycles 0 to 9
// compare and 10 to 15 track. Each rising edge in cycles 1 to 10 registers the
// comparator's decision and moves the next capacitor with UP or DN, and cycle
// 10 publishes the code on DOUT with a one-cycle DONE. Leaving reset or idle
// (EN low) always starts with a full six-cycle track.

module sar10_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CMP_P,
    input  logic       CMP_N,
    output logic       SAMPLE,
    output logic       COMP_CLK,
    output logic [8:0] UP,
    output logic [8:0] DN,
    output logic [9:0] DOUT,
    output logic       DONE
);

    localparam logic [3:0] LAST_BIT = 4'd9;
    localparam logic [3:0] TRACK_START = 4'd10;

    logic       running;
    logic [3:0] phase;
    logic [9:1] code;
    logic       decision;
    logic       compare_enable;
    logic       gate_enable;

    // The decision is CMP_P alone. An unresolved comparator (CMP_P equal to
    // CMP_N) is therefore taken as CMP_P and is not flagged or counted.
    assign decision = CMP_P;

    logic unused_cmp_n;
    assign unused_cmp_n = CMP_N;

    // Sequencer
    // EN is sampled at the rising edge like the comparator, so an abort takes
    // effect at the first edge that sees EN low. RST_N has no synchronizer, so
    // its release must keep clear of the rising edge of CLK.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            phase   <= 4'd0;
            code    <= 9'd0;
            SAMPLE  <= 1'b0;
            UP      <= 9'd0;
            DN      <= 9'd0;
            DOUT    <= 10'd0;
            DONE    <= 1'b0;
        end else if (!EN) begin
            running <= 1'b0;
            phase   <= 4'd0;
            code    <= 9'd0;
            SAMPLE  <= 1'b0;
            UP      <= 9'd0;
            DN      <= 9'd0;
            DOUT    <= 10'd0;
            DONE    <= 1'b0;
        end else if (!running) begin
            running <= 1'b1;
            phase   <= TRACK_START;
            SAMPLE  <= 1'b1;
        end else begin
            phase <= phase + 4'd1;
            DONE  <= 1'b0;

            // Bit decisions
            if (phase < LAST_BIT) begin
                code[4'd9 - phase] <= decision;
                if (decision)
                    DN[4'd8 - phase] <= 1'b1;
                else
                    UP[4'd8 - phase] <= 1'b1;
            end

            // Last decision and back to track
            if (phase == LAST_BIT) begin
                DOUT   <= {code, decision};
                DONE   <= 1'b1;
                UP     <= 9'd0;
                DN     <= 9'd0;
                SAMPLE <= 1'b1;
            end

            // Sampling instant
            if (phase == 4'd15)
                SAMPLE <= 1'b0;
        end
    end

    // Comparator clock gate
    assign compare_enable = running && (phase <= LAST_BIT);

    // COMP_CLK is the low half of CLK, gated by a latch that is transparent
    // while CLK is high. The enable is held through the low half, so the gate
    // cannot glitch when the phase counter changes at the rising edge.
    always_latch begin
        if (!RST_N)
            gate_enable = 1'b0;
        else if (CLK)
            gate_enable = compare_enable;
    end

    assign COMP_CLK = !CLK && gate_enable;

endmodule
