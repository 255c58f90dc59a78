module andsam_sync #(
  parameter int WIDTH = 1,
  parameter bit FALLING = 1'b0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] synced
);
  logic [WIDTH-1:0] stage;

  if (FALLING) begin : falling
    always_ff @(negedge clock or negedge reset_n)
      if (!reset_n) {synced, stage} <= '0;
      else {synced, stage} <= {stage, data};
  end else begin : rising
    always_ff @(posedge clock or negedge reset_n)
      if (!reset_n) {synced, stage} <= '0;
      else {synced, stage} <= {stage, data};
  end
endmodule
