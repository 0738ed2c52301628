// Trim decoder: the five static trim pins pick exactly one of the 32 tap switches of trim_mux.
// The code is plain binary with TRIM[4] the MSB, and SEL[c] is asserted for code c alone.
// It is combinational with no state, so every output follows the pins after power-up.
module trim_dec (
    input  logic [4:0]  TRIM,
    output logic [31:0] SEL
);

  always_comb begin
    SEL = '0;
    SEL[TRIM] = 1'b1;
  end

endmodule
