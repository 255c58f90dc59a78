module andsam_gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clock,
  input  logic             reset_n,
  output logic [WIDTH-1:0] gray
);
  logic [WIDTH-1:0] count, next;

  assign next = count + 1'b1;

  // gray straight from flops, so the reading domain never sees a decode glitch
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end
endmodule
