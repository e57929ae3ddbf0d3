// Vector ports around cunal_logic, for ngspice d_cosim.
`timescale 1ps / 1ps

// Bit map of the input pair {in_high, in_low} and of out
//
// | bits  | input      | bits  | output  |
// |-------|------------|-------|---------|
// | 31:0  | ARBF[31:0] | 15:0  | WORD    |
// | 47:32 | ARBC[15:0] | 16    | VALID   |
// | 48    | CLK_BUF    | 17    | LASER   |
// | 49    | RST_N      | 18    | ARM     |
// | 50    | SHOT       | 19    | CLEAR   |
// | 51    | HIT        | 20    | FOLD_EN |
// | 52    | DET        | 21    | HOLD    |
// |       |            | 22    | DLL_RST |
//
// d_cosim lists each port's nodes from its highest bit down, and the ports
// in this order, so the input list runs from DET (bit 52) to ARBF[0] and the
// output list from DLL_RST to WORD[0]. The input is split in two because
// the Icarus shim of ngspice handles at most 32 bits a port.
module cunal_cosim #(
  parameter int X_RISE      = 0,
  parameter int FINE_OFFSET = 0
) (
  input  logic [52:32] in_high,
  input  logic [31:0]  in_low,
  output logic [22:0]  out
);

  cunal_logic #(
    .X_RISE      (X_RISE),
    .FINE_OFFSET (FINE_OFFSET)
  ) logic_core (
    .CLK_BUF (in_high[48]),
    .RST_N   (in_high[49]),
    .SHOT    (in_high[50]),
    .HIT     (in_high[51]),
    .DET     (in_high[52]),
    .ARBC    (in_high[47:32]),
    .ARBF    (in_low),
    .HOLD    (out[21]),
    .ARM     (out[18]),
    .CLEAR   (out[19]),
    .FOLD_EN (out[20]),
    .DLL_RST (out[22]),
    .LASER   (out[17]),
    .WORD    (out[15:0]),
    .VALID   (out[16])
  );

endmodule
