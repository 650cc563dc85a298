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

  // held changes only after the destination has copied it, so the copy is
  // never taken from a word that is changing
  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held    <= '0;
      request <= 1'b0;
    end else if (acknowledge_sync == request) begin
      held    <= source_data;
      request <= ~request;
    end
  end

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      destination_data <= '0;
      acknowledge      <= 1'b0;
    end else if (request_sync != acknowledge) begin
      destination_data <= held;
      acknowledge      <= request_sync;
    end
  end

endmodule
