// Power-up test of the trim decoder, RTL or gate netlist: no output may be X or Z once the pins are set
`timescale 1ns/1ps

module trim_dec_reset_tb;

  // inputs unknown as at power-up, then the static code; the gates settle in a few unit delays
  parameter real UNKNOWN_NS = 50.0;
  parameter real SETTLE_NS = 100.0;

  logic [4:0] trim;
  wire [31:0] sel;
  logic [31:0] unknown_bits = '0;

  trim_dec decoder (.TRIM(trim), .SEL(sel));

  // every code, each from unknown pins
  initial begin
    for (int code = 0; code < 32; code++) begin
      trim = 'x;
      #(UNKNOWN_NS);
      trim = 5'(code);
      #(SETTLE_NS);
      for (int bit_index = 0; bit_index < 32; bit_index++)
        if (sel[bit_index] !== 1'b0 && sel[bit_index] !== 1'b1) begin
          unknown_bits[bit_index] = 1'b1;
          $display("UNKNOWN code %0d: SEL[%0d] = %b", code, bit_index, sel[bit_index]);
        end
    end

    $display("codes = 32");
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
