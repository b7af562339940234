// Testbench of sar_ctrl with a behavioural comparator and an event log.
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 50.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        slow = 1'b0;
  logic [1:0]  chan = 2'd0;
  logic        scan = 1'b0;
  logic        cmp = 1'b0;
  logic        trk_top, trk_in, drv_en, cmp_clk, mode, valid;
  logic [3:0]  mux_en;
  logic [19:0] dacp, dacn;
  logic [9:0]  dout;
  logic [1:0]  dout_chan;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS
  integer inputs[0:4095];  // input in quarter LSB
  integer count = 0;
  integer conversions = 0;
  integer slow_plan = 0;   // 0 fast, 1 slow, 2 toggled
  integer reset_at = -1;   // conversion interrupted by a reset
  integer unknown = 0;
  integer index = -1;
  integer x = 0;
  logic   checking = 1'b0;

  // COMPARATOR
  // Capacitor c of weight 256 >> c adds its weight times (a + b - 1).
  function automatic integer threshold(input logic [19:0] levels);
    integer total = 0;
    for (int c = 0; c < 9; c++)
      total += (256 >> c) * (levels[2 * c] + levels[2 * c + 1] - 1);
    return total;
  endfunction

  always @(posedge cmp_clk) cmp <= #2 (x > 4 * threshold(dacp));

  // EVENT LOG
  always @(trk_top, trk_in, drv_en, cmp_clk, mode, valid, dacp, dacn, dout, mux_en, dout_chan)
    $display("E %0.3f %b %b %b %b %b %b %05h %05h %0d %b %0d", $realtime, trk_top, trk_in, drv_en,
             cmp_clk, mode, valid, dacp, dacn, dout, mux_en, dout_chan);

  always @(rst_n) $display("R %0.3f %b", $realtime, rst_n);
  always @(slow) $display("S %0.3f %b", $realtime, slow);

  always @(posedge trk_top) begin
    index = index + 1;
    x = inputs[index % count];
    $display("C %0.3f %0d", $realtime, x);
  end

  // UNKNOWN OUTPUTS
  always @(clk)
    if (checking && ^{trk_top, trk_in, drv_en, cmp_clk, mode, valid, dacp, dacn, dout, mux_en, dout_chan} === 1'bx) begin
      unknown = unknown + 1;
      $display("X %0.3f unknown output", $realtime);
    end

  // SEQUENCE
  initial begin
    string path;
    integer file, value, pin;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases file");
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("slow=%d", slow_plan));
    void'($value$plusargs("reset_at=%d", reset_at));
    if ($value$plusargs("chan=%d", pin)) chan = pin;
    if ($value$plusargs("scan=%d", pin)) scan = pin;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%d", value) == 1) begin
      inputs[count] = value;
      count = count + 1;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "no inputs in %s", path);

    slow = slow_plan == 1;
    #(2.3 * PERIOD) checking = 1'b1;
    #(2.0 * PERIOD) rst_n = 1'b1;

    while (index < conversions) begin
      @(posedge trk_top);
      #1;
      if (index == reset_at) begin
        #(7.3 * PERIOD) rst_n = 1'b0;
        #(1.9 * PERIOD) rst_n = 1'b1;
      end
      if (slow_plan == 2) begin
        // Flip the mode inside the conversion; it must apply only at slot 0.
        #((index % 3 + 1.3) * PERIOD) slow = ~slow;
      end
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
