module andsam_ctrl #(
  parameter int COUNT_WIDTH = 10,
  parameter int TIMEOUT     = 480,
  parameter int ACQUISITION = 160
) (
  input  logic        ref_clk,
  input  logic        div,
  input  logic        rst_n,
  input  logic        hlp_act,

  output logic [3:0]  band,
  output logic [2:0]  pcode,
  output logic        n25,
  output logic        hold,
  output logic        ss_en,
  output logic        hlp_en,
  output logic        lock,
  output logic        acq,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);
  logic                   ref_reset_n, div_reset_n;
  logic [1:0]             beat;
  logic                   lost, ref_lost, active;
  logic [COUNT_WIDTH-1:0] count_gray, count_gray_synced, divided_count;

  logic                   start, n25_select, auto_restart, manual;
  logic [3:0]             manual_band;
  logic [2:0]             manual_code;
  logic [7:0]             lock_window;
  logic [15:0][2:0]       pump_table;
  logic                   loops_on, acquiring, locked, searching, calibration_failed;
  logic                   lock_flag, acq_flag;
  logic                   lock_lost, reference_lost;
  logic [COUNT_WIDTH-1:0] last_count;

  andsam_reset_sync ref_reset (.clock(ref_clk), .reset_n(rst_n), .synced_n(ref_reset_n));
  andsam_reset_sync div_reset (.clock(div), .reset_n(rst_n), .synced_n(div_reset_n));

  // divided count, read on the falling reference edge away from a locked divided edge
  andsam_gray_counter #(.WIDTH(COUNT_WIDTH)) divided_counter (
    .clock(div), .reset_n(div_reset_n), .gray(count_gray)
  );

  andsam_sync #(.WIDTH(COUNT_WIDTH), .FALLING(1'b1)) count_sync (
    .clock(ref_clk), .reset_n(ref_reset_n), .data(count_gray), .synced(count_gray_synced)
  );

  always_comb
    for (int i = 0; i < COUNT_WIDTH; i++) divided_count[i] = ^(count_gray_synced >> i);

  // hlp_act changes on the rising edge inside the analog block
  andsam_sync #(.FALLING(1'b1)) activity_sync (
    .clock(ref_clk), .reset_n(ref_reset_n), .data(hlp_act), .synced(active)
  );

  // reference beat for the watchdog: a two-bit Gray count, so that a divided clock slower than the
  // reference cannot alias it (a single toggle aliases below about 0.67 of the reference)
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) beat <= 2'b00;
    else beat <= {beat[0], ~beat[1]};

  andsam_watchdog watchdog (.div(div), .reset_n(div_reset_n), .beat(beat), .lost(lost));

  andsam_sync loss_sync (.clock(ref_clk), .reset_n(ref_reset_n), .data(lost), .synced(ref_lost));

  andsam_sequencer #(.COUNT_WIDTH(COUNT_WIDTH), .TIMEOUT(TIMEOUT)) sequencer (
    .ref_clock(ref_clk), .reset_n(ref_reset_n),
    .start, .n25_select, .auto_restart, .manual, .manual_band, .manual_code, .pump_table, .lock_window,
    .divided_count, .active, .ref_lost,
    .band, .pcode, .n25, .loops_on, .acquiring, .locked, .searching, .calibration_failed,
    .lock_lost, .reference_lost, .last_count
  );

  // two lock windows after the acquisition must fit into the time-out
  andsam_regs #(.COUNT_WIDTH(COUNT_WIDTH), .WINDOW_MAX((TIMEOUT - ACQUISITION) / 2)) registers (
    .clock(ref_clk), .reset_n(ref_reset_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .n25_select, .auto_restart, .manual, .manual_band, .manual_code, .lock_window, .pump_table,
    .locked(locked && !ref_lost), .calibration_failed, .searching, .band, .lock_lost, .reference_lost, .last_count
  );

  // the acquisition gear switches on the falling reference edge, between the detector's samples, and lock
  // moves with it there so that acq falls exactly as lock is declared
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      lock_flag <= 1'b0;
      acq_flag  <= 1'b0;
    end else begin
      lock_flag <= locked;
      acq_flag  <= acquiring;
    end

  // the watchdog acts on the analog controls without the reference
  assign lock   = lock_flag && !lost;
  assign acq    = acq_flag && !lost;
  assign hold   = !loops_on || lost;
  assign hlp_en = loops_on && !lost;
  assign ss_en  = loops_on && !lost;
endmodule
