module reference_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] next_binary;

  assign next_binary = binary + 1'b1;

  // gray is a register output so that clk_logic never samples a decode glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= next_binary;
      gray   <= next_binary ^ (next_binary >> 1);
    end
  end

endmodule
