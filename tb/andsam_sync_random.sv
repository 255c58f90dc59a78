module andsam_sync #(
  parameter int WIDTH = 1,
  parameter bit FALLING = 1'b0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] synced
);
  // a bit that moves within 100 ps of the first flop's edge resolves to either value at random
  localparam realtime APERTURE = 0.1;

  logic [WIDTH-1:0] stage, present, earlier;
  realtime          moved [WIDTH];
  realtime          edge_time;
  integer           seed;

  initial begin
    if (!$value$plusargs("sync_seed=%d", seed)) seed = 1;
    present = data;
    earlier = data;
    for (int i = 0; i < WIDTH; i++) moved[i] = -1.0e9;
  end

  always @(data)
    for (int i = 0; i < WIDTH; i++)
      if (data[i] !== present[i]) begin
        earlier[i] = present[i];
        present[i] = data[i];
        moved[i]   = $realtime;
      end

  task automatic resolve();
    edge_time = $realtime;
    #(APERTURE / 2);
    for (int i = 0; i < WIDTH; i++)
      if (moved[i] >= edge_time - APERTURE / 2)
        stage[i] = ($random(seed) & 1) ? present[i] : earlier[i];
      else
        stage[i] = present[i];
  endtask

  if (FALLING) begin : falling
    always @(negedge clock) if (reset_n) resolve();
    always @(negedge clock or negedge reset_n)
      if (!reset_n) synced <= '0;
      else synced <= stage;
  end else begin : rising
    always @(posedge clock) if (reset_n) resolve();
    always @(posedge clock or negedge reset_n)
      if (!reset_n) synced <= '0;
      else synced <= stage;
  end

  always @(negedge reset_n) stage = '0;
endmodule
