module andsam_reset_test;
  logic        ref_clk = 1'b0, div = 1'b0, hlp_act = 1'b0;
  logic        rst_n;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  logic [3:0]  band;
  logic [2:0]  pcode;
  logic        n25, hold, ss_en, hlp_en, lock, acq;
  logic [31:0] prdata;
  logic        pready, pslverr;

  andsam_ctrl dut (.*);

  localparam int BITS = 47;
  logic [BITS-1:0] outputs, seen;
  int unknown_outputs = 0;
  bit clocks_on = 1'b0;

  assign outputs = {band, pcode, n25, hold, ss_en, hlp_en, lock, acq, prdata, pready, pslverr};

  // 40 MHz reference and a divided clock slightly off it
  always #12.5 if (clocks_on) ref_clk = ~ref_clk;
  always #12.2 if (clocks_on) div = ~div;

  task automatic tally(string phase);
    for (int i = 0; i < BITS; i++)
      if (seen[i]) begin
        unknown_outputs++;
        $display("unknown %s: output bit %0d", phase, i);
      end
    seen = '0;
  endtask

  // driven from X so that the asynchronous reset sees its edge
  initial begin
    seen = '0;
    rst_n = 1'b0;

    // reset asserted, both clocks held low
    #100;
    for (int i = 0; i < BITS; i++) seen[i] = $isunknown(outputs[i]);
    tally("in reset");

    // released, clocks running, with one register read
    rst_n = 1'b1;
    clocks_on = 1'b1;
    repeat (4) @(negedge ref_clk);
    {psel, paddr} = {1'b1, 8'h14};
    @(negedge ref_clk) penable = 1'b1;
    @(negedge ref_clk) {psel, penable} = 2'b00;
    repeat (4) @(negedge ref_clk);
    tally("after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // every output bit is watched after release, not only at the end
  always @(outputs or posedge ref_clk or posedge div)
    if (rst_n)
      for (int i = 0; i < BITS; i++) if ($isunknown(outputs[i])) seen[i] = 1'b1;
endmodule
