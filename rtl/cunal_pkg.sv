// Shared constants and Gray-code helpers of the Cunal conversion logic.
package cunal_pkg;

  localparam int COUNT_BITS = 8;

  function automatic logic [COUNT_BITS-1:0] binary_to_gray(input logic [COUNT_BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] code);
    logic [COUNT_BITS-1:0] value;
    value[COUNT_BITS-1] = code[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  function automatic logic [COUNT_BITS-1:0] gray_increment(input logic [COUNT_BITS-1:0] code);
    return binary_to_gray(gray_to_binary(code) + 1'b1);
  endfunction

  // Both counters hold this Gray code while idle, so that the rising counter
  // reads 0 after the fire edge, seven edges after it starts counting.
  localparam logic [COUNT_BITS-1:0] COUNT_START = binary_to_gray(8'(-7));

endpackage
