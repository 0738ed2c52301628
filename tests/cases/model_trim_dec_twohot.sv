// Stand-in decoder for tests/test_model.py: code 5 asserts SEL[5] and SEL[6], every other code is one-hot.
module trim_dec (
    input  logic [4:0]  TRIM,
    output logic [31:0] SEL
);

  always_comb begin
    SEL = '0;
    SEL[TRIM] = 1'b1;
    if (TRIM == 5'd5) SEL[6] = 1'b1;
  end

endmodule
