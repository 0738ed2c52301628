// Test input: the trim decoder with SEL[31] never driven, which the power-up test must count
module trim_dec (
    input  logic [4:0]  TRIM,
    output logic [31:0] SEL
);

  always_comb begin
    SEL[30:0] = '0;
    if (TRIM != 5'd31) SEL[TRIM] = 1'b1;
  end

endmodule
