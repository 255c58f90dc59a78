module andsam_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic synced_n
);
  logic stage;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {synced_n, stage} <= 2'b00;
    else {synced_n, stage} <= {stage, 1'b1};
endmodule
