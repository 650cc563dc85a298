module reference_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ value[i];
    return binary;
  endfunction

  logic [WIDTH-1:0] next_binary;

  assign next_binary = gray_to_binary(gray) + 1'b1;

  // The count is kept in Gray code alone, which halves the flip-flops at 125 MHz.
  // gray stays a register output so that clk_logic never samples a decode glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) gray <= '0;
    else gray <= next_binary ^ (next_binary >> 1);
  end

endmodule
