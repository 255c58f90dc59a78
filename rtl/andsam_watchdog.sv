module andsam_watchdog #(
  parameter int QUIET_LIMIT = 2,
  parameter int REARM_BEATS = 8
) (
  input  logic       div,
  input  logic       reset_n,
  input  logic [1:0] beat,
  output logic       lost
);
  logic [1:0] beat_synced, beat_last;
  logic       armed, moved;
  logic [$clog2(QUIET_LIMIT+1)-1:0] quiet;
  logic [$clog2(REARM_BEATS+1)-1:0] beats;

  andsam_sync #(.WIDTH(2)) beat_sync (
    .clock(div), .reset_n(reset_n), .data(beat), .synced(beat_synced)
  );

  assign moved = beat_synced != beat_last;

  // armed by the first beat, so that a reference still in reset is not taken for a lost one
  always_ff @(posedge div or negedge reset_n)
    if (!reset_n) begin
      beat_last <= '0;
      armed     <= 1'b0;
      quiet     <= '0;
      beats     <= '0;
      lost      <= 1'b0;
    end else begin
      beat_last <= beat_synced;
      if (moved) begin
        armed <= 1'b1;
        quiet <= '0;
        if (lost) begin
          if (beats == REARM_BEATS - 1) lost <= 1'b0;
          beats <= beats + 1'b1;
        end
      end else if (armed) begin
        if (quiet == QUIET_LIMIT - 1) begin
          lost  <= 1'b1;
          beats <= '0;
        end else begin
          quiet <= quiet + 1'b1;
        end
      end
    end
endmodule
