module andsam_regs
  import andsam_pump_table_pkg::pump_code;
#(
  parameter int COUNT_WIDTH = 10,
  parameter int WINDOW_MAX  = 160
) (
  input  logic                   clock,
  input  logic                   reset_n,

  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [7:0]             paddr,
  input  logic [31:0]            pwdata,
  output logic [31:0]            prdata,
  output logic                   pready,
  output logic                   pslverr,

  output logic                   start,
  output logic                   n25_select,
  output logic                   auto_restart,
  output logic                   manual,
  output logic [3:0]             manual_band,
  output logic [2:0]             manual_code,
  output logic [7:0]             lock_window,
  output logic [15:0][2:0]       pump_table,

  input  logic                   locked,
  input  logic                   calibration_failed,
  input  logic                   searching,
  input  logic [3:0]             band,
  input  logic                   lock_lost,
  input  logic                   reference_lost,
  input  logic [COUNT_WIDTH-1:0] last_count
);
  localparam logic [7:0] CONTROL     = 8'h00;
  localparam logic [7:0] MANUAL      = 8'h04;
  localparam logic [7:0] LOCK_WINDOW = 8'h08;
  localparam logic [7:0] TABLE_LOW   = 8'h0c;
  localparam logic [7:0] TABLE_HIGH  = 8'h10;
  localparam logic [7:0] STATUS      = 8'h14;
  localparam logic [7:0] LAST_COUNT  = 8'h18;

  logic        access, write, refused;
  logic        control_bad, manual_bad, window_bad, table_bad, status_bad;
  logic        lock_lost_flag, reference_lost_flag;
  logic [31:0] read_value;
  logic [23:0] table_low, table_high;

  assign access = psel && penable;
  assign write  = access && pwrite && !refused;
  assign pready = 1'b1;

  // values that a write may not carry
  assign control_bad = pwdata[31:4] != '0;
  assign manual_bad  = pwdata[31:7] != '0;
  assign window_bad  = pwdata[31:8] != '0 || pwdata[7:0] < 8'd16 || pwdata[7:0] > 8'(WINDOW_MAX);
  assign table_bad   = pwdata[31:24] != '0;
  assign status_bad  = (pwdata & ~32'h0000_000a) != '0;

  // a refused write changes nothing
  always_comb
    case (paddr)
      CONTROL:     refused = pwrite && control_bad;
      MANUAL:      refused = pwrite && manual_bad;
      LOCK_WINDOW: refused = pwrite && window_bad;
      TABLE_LOW,
      TABLE_HIGH:  refused = pwrite && table_bad;
      STATUS:      refused = pwrite && status_bad;
      LAST_COUNT:  refused = pwrite;
      default:     refused = 1'b1;
    endcase

  assign pslverr = access && refused;

  always_comb
    for (int i = 0; i < 8; i++) begin
      table_low[3*i +: 3]  = pump_table[i];
      table_high[3*i +: 3] = pump_table[i + 8];
    end

  always_comb
    case (paddr)
      CONTROL:     read_value = {28'd0, manual, auto_restart, n25_select, 1'b0};
      MANUAL:      read_value = {25'd0, manual_code, manual_band};
      LOCK_WINDOW: read_value = {24'd0, lock_window};
      TABLE_LOW:   read_value = {8'd0, table_low};
      TABLE_HIGH:  read_value = {8'd0, table_high};
      STATUS:      read_value = {20'd0, band, 3'd0, searching, reference_lost_flag, calibration_failed,
                                 lock_lost_flag, locked};
      LAST_COUNT:  read_value = 32'(last_count);
      default:     read_value = '0;
    endcase

  assign prdata = (access && !pwrite && !refused) ? read_value : '0;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      start               <= 1'b0;
      n25_select          <= 1'b1;
      auto_restart        <= 1'b1;
      manual              <= 1'b0;
      manual_band         <= 4'd8;
      manual_code         <= pump_code(4'd8);
      lock_window         <= 8'd64;
      for (int i = 0; i < 16; i++) pump_table[i] <= pump_code(i[3:0]);
      lock_lost_flag      <= 1'b0;
      reference_lost_flag <= 1'b0;
    end else begin
      start <= write && paddr == CONTROL && pwdata[0];

      if (write)
        case (paddr)
          CONTROL:     {manual, auto_restart, n25_select} <= pwdata[3:1];
          MANUAL:      {manual_code, manual_band} <= pwdata[6:0];
          LOCK_WINDOW: lock_window <= pwdata[7:0];
          TABLE_LOW:   for (int i = 0; i < 8; i++) pump_table[i] <= pwdata[3*i +: 3];
          TABLE_HIGH:  for (int i = 0; i < 8; i++) pump_table[i + 8] <= pwdata[3*i +: 3];
          default: ;
        endcase

      // sticky flags: write 1 to clear, and a set in the same cycle wins
      if (write && paddr == STATUS && pwdata[1]) lock_lost_flag <= 1'b0;
      if (lock_lost) lock_lost_flag <= 1'b1;
      if (write && paddr == STATUS && pwdata[3]) reference_lost_flag <= 1'b0;
      if (reference_lost) reference_lost_flag <= 1'b1;
    end
endmodule
