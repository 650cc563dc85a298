module window_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] reference_gray,
    input  logic             mark,
    output logic [WIDTH-1:0] elapsed
);

  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] sample;
  logic [WIDTH-1:0] window_start;
  logic             mark_clk;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  bit_synchronizer #(.WIDTH(WIDTH)) gray_synchronizer (
      .clk(clk),
      .rst_n(rst_n),
      .d(reference_gray),
      .q(gray_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sample <= '0;
    else sample <= gray_to_binary(gray_sync);
  end

  // a mark closes one window and opens the next on the same sample, so
  // back-to-back windows lose no reference edge and their sum telescopes
  clock_gate mark_gate (.clk(clk), .enable(mark), .gated_clk(mark_clk));

  always_ff @(posedge mark_clk or negedge rst_n) begin
    if (!rst_n) window_start <= '0;
    else window_start <= sample;
  end

  assign elapsed = sample - window_start;

endmodule
