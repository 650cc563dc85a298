module status_crossing #(
    parameter int WIDTH = 8
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_data
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             request_sync;
  logic             acknowledge;
  logic             acknowledge_sync;
  logic             take;
  logic             copy;
  logic             held_clk;
  logic             copy_clk;

  bit_synchronizer acknowledge_synchronizer (
      .clk(source_clk),
      .rst_n(source_rst_n),
      .d(acknowledge),
      .q(acknowledge_sync)
  );

  bit_synchronizer request_synchronizer (
      .clk(destination_clk),
      .rst_n(destination_rst_n),
      .d(request),
      .q(request_sync)
  );

  // A new word is taken only when it differs from the held one, so both banks are
  // clocked only when the status changes. held changes only after the destination
  // has copied it, so the copy is never taken from a word that is changing.
  assign take = (acknowledge_sync == request) && (source_data != held);
  assign copy = request_sync != acknowledge;

  clock_gate held_gate (.clk(source_clk), .enable(take), .gated_clk(held_clk));
  clock_gate copy_gate (.clk(destination_clk), .enable(copy), .gated_clk(copy_clk));

  always_ff @(posedge held_clk or negedge source_rst_n) begin
    if (!source_rst_n) held <= '0;
    else held <= source_data;
  end

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) request <= 1'b0;
    else if (take) request <= ~request;
  end

  always_ff @(posedge copy_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) destination_data <= '0;
    else destination_data <= held;
  end

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) acknowledge <= 1'b0;
    else if (copy) acknowledge <= request_sync;
  end

endmodule
