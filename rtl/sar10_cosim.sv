// d_cosim wrapper for sar10_logic with one input and one output vector.

module sar10_cosim (
    input  logic [4:0]  pins_in,
    output logic [30:0] pins_out
);

    // The ngspice shim maps instance pins to vector bits MSB first and builds
    // its bit masks from a 32-bit int, so each vector must stay within 31 bits.
    sar10_logic logic_core (
        .CLK      (pins_in[4]),
        .RST_N    (pins_in[3]),
        .EN       (pins_in[2]),
        .CMP_P    (pins_in[1]),
        .CMP_N    (pins_in[0]),
        .SAMPLE   (pins_out[30]),
        .COMP_CLK (pins_out[29]),
        .UP       (pins_out[28:20]),
        .DN       (pins_out[19:11]),
        .DOUT     (pins_out[10:1]),
        .DONE     (pins_out[0])
    );

    // Each code as it is published, so that a long run shows its progress.
    // Simulation only: the macro itself instantiates sar10_logic.
    always @(posedge pins_out[0]) begin
        $display("sar10_cosim: code %0d", pins_out[10:1]);
        $fflush;
    end

endmodule
