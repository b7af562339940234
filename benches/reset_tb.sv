`timescale 1ns / 1ps

module reset_tb;

  localparam real    PERIOD = 50.0;
  localparam integer SHOWN  = 20;
  localparam integer STDERR = 32'h8000_0002;

  // DUT
  // Every net of the design starts unknown, and so do the reset, the mode and
  // channel pins and the comparator, as at power-up.
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        slow = 1'bx;
  logic [1:0]  chan = 2'bxx;
  logic        scan = 1'bx;
  logic        cmp = 1'bx;
  wire         trk_top, trk_in, drv_en, cmp_clk, mode, valid;
  wire  [3:0]  mux_en;
  wire  [19:0] dacp, dacn;
  wire  [9:0]  dout;
  wire  [1:0]  dout_chan;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // RANDOM NUMBERS
  logic [31:0] seed = 32'h6b8b_4567;

  function integer draw(input integer low, input integer high);
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    draw = low + seed % (high - low + 1);
  endfunction

  // COMPARATOR
  // Unknown while it resolves, then a random decision that its SR latch holds
  always @(posedge cmp_clk) begin
    cmp = 1'bx;
    cmp <= #(draw(5, 50) / 10.0) draw(0, 1);
  end

  // UNKNOWN OUTPUTS
  // Outputs are sampled half a nanosecond after each clock edge and in the middle
  // of each half clock, from the first edge after the reset is asserted.
  logic   checking = 1'b0;
  integer samples = 0;
  integer unknown = 0;
  integer fast_conversions = 0, slow_conversions = 0;
  logic   mode_before = 1'bx;

  task sample;
    logic [61:0] outputs;
    integer count;
    outputs = {trk_top, trk_in, drv_en, cmp_clk, mode, valid, mux_en, dout_chan, dacp, dacn, dout};
    count = 0;
    for (int i = 0; i < 62; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count = count + 1;
    samples = samples + 1;
    if (count > 0) begin
      if (unknown < SHOWN)
        $fdisplay(STDERR, "%0.1f ns: %0d unknown bits, trk_top trk_in drv_en cmp_clk mode valid %b, mux_en %b, dout_chan %b, dacp %b, dacn %b, dout %b",
                  $realtime, count, outputs[61:56], mux_en, dout_chan, dacp, dacn, dout);
      unknown = unknown + count;
    end
  endtask

  always @(clk) if (checking) begin
    #0.5 sample();
    #12.0 sample();
  end

  // A valid ends a whole conversion in the mode that ran before it.
  always @(negedge clk) mode_before = mode;

  always @(posedge valid) begin
    if (mode_before === 1'b0) fast_conversions = fast_conversions + 1;
    if (mode_before === 1'b1) slow_conversions = slow_conversions + 1;
  end

  // STIMULUS
  // Inside the reset, the mode and channel pins and the comparator are unknown
  // or random.
  task reset_with_noise(input integer clocks, input logic mode_pin, input logic scan_pin);
    #(draw(1, 48) + 0.3) rst_n = 1'b0;
    checking = 1'b1;
    repeat (clocks) begin
      @(posedge clk);
      #(draw(1, 20) + 0.3);
      slow = draw(0, 2) == 0 ? 1'bx : draw(0, 1);
      chan = draw(0, 2) == 0 ? 2'bxx : draw(0, 3);
      scan = draw(0, 2) == 0 ? 1'bx : draw(0, 1);
      cmp = draw(0, 2) == 0 ? 1'bx : draw(0, 1);
    end
    @(posedge clk);
    #1.3 slow = mode_pin;
    chan = draw(0, 3);
    scan = scan_pin;
    @(posedge clk);
    #(draw(2, 47) + 0.3) rst_n = 1'b1;
  endtask

  task conversions(input integer count);
    repeat (count) @(posedge valid);
  endtask

  // WATCHDOG
  // A control that stops converting ends the run with too few conversions.
  integer quiet = 0;
  always @(posedge clk) begin
    quiet = (valid === 1'b1 || rst_n !== 1'b1) ? 0 : quiet + 1;
    if (quiet > 2 * 16 * 8 + 16) finish();
  end

  task finish;
    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $display("fast_conversions = %0d", fast_conversions);
    $display("slow_conversions = %0d", slow_conversions);
    $finish(0);
  endtask

  // SEQUENCE
  initial begin
    #(3.0 * PERIOD);

    // power-up reset, then fast and slow conversions
    reset_with_noise(6, 1'b0, 1'b1);
    conversions(3);
    @(posedge clk) #(draw(100, 400) + 0.3) slow = 1'b1;
    conversions(4);

    // reset in the middle of a slow conversion, then slow and fast conversions
    repeat (draw(20, 100)) @(posedge clk);
    reset_with_noise(10, 1'b1, 1'b0);
    conversions(3);
    @(posedge clk) #(draw(100, 400) + 0.3) slow = 1'b0;
    conversions(4);

    #(PERIOD) finish();
  end

endmodule
