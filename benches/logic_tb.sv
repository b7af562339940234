`timescale 1ns / 1ps

module logic_tb;

  localparam real         PERIOD   = 50.0;
  localparam logic [19:0] ALL_ONES = 20'hFFFFF;
  localparam integer      SHOWN    = 20;          // failures printed to stderr
  localparam integer      STDERR   = 32'h8000_0002;

  // ERROR STYLES
  localparam integer ADVERSE = 0;   // flip the decision wherever the bound allows
  localparam integer SPREAD  = 1;   // uniform within the bound
  localparam integer EXTREME = 2;   // plus or minus the bound

  // DUT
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

  // CLOCK
  // Rising edges stay on multiples of PERIOD, so every stimulus event is placed
  // a fraction of a clock after one and never races it.
  real high_time = 25.0;

  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(high_time) clk = 1'b0;
      #(PERIOD - high_time);
    end
  end

  // RANDOM NUMBERS
  logic [31:0] seed = 32'h2545_f491;

  function integer draw(input integer low, input integer high);
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    draw = low + seed % (high - low + 1);
  endfunction

  // FAILURES
  integer failures = 0;
  integer checks = 0;
  integer log_file = 0;

  task fail(input string text);
    failures = failures + 1;
    if (log_file != 0) $fdisplay(log_file, "%0.1f ns: %s", $realtime, text);
    if (failures <= SHOWN) $fdisplay(STDERR, "%0.1f ns: %s", $realtime, text);
  endtask

  `define CHECK(condition, text) begin checks = checks + 1; if (!(condition)) fail(text); end

  // MODEL OF THE ARRAY
  // Capacitor c (weights 256 down to 1) adds its weight times (a + b - 1) from its
  // halves 2c and 2c+1, and the dummy of weight 1 adds the same from halves 18 and 19.
  function automatic integer threshold(input logic [19:0] halves);
    integer total, a, b;
    total = 0;
    for (int c = 0; c < 10; c++) begin
      a = halves[2 * c] ? 1 : 0;
      b = halves[2 * c + 1] ? 1 : 0;
      total = total + (c < 9 ? 256 >> c : 1) * (a + b - 1);
    end
    return total;
  endfunction

  // Ideal quantizer in quarter LSB: bin c spans (c - 512, c - 511] LSB
  function automatic integer ideal_code(input integer x4);
    integer code;
    if (x4 + 2048 <= 0) return 0;
    code = (x4 + 2048 + 3) / 4 - 1;
    return code > 1023 ? 1023 : code;
  endfunction

  // CONVERSION PLAN
  integer x_in = 0;           // input in quarter LSB, taken when the top plates open
  integer coarse_bound = 128; // decision error bounds in quarter LSB
  integer fine_bound = 16;
  logic   coarse_on = 1'b0, fine_on = 1'b0;
  integer style = ADVERSE;
  real    late_share = 0.1;   // share of decisions that resolve late in the half clock

  // CHECKER STATE
  localparam integer RESET = 0, HOLD = 1, CONVERT = 2;

  integer state = RESET;
  integer clock = 0;          // rising edges so far
  integer start_clock = 0;
  integer release_clock = 0;
  integer reset_clock = 0;
  integer slot_clocks = 1;
  logic   conversion_mode = 1'b0;
  logic   whole = 1'b0;       // started after its hold, with no reset since
  logic   previous_whole = 1'b0;
  logic   top_before = 1'b0;  // trk_top at the previous high-phase sample
  logic   slow_at_edge = 1'b0;
  logic [1:0] chan_at_edge = 2'd0;
  logic   scan_at_edge = 1'b0;
  integer sampled_x = 0;
  logic [9:0] dout_model = 10'd0;

  // Reference of the channel: taken with the mode at the conversion start, one
  // up in scan, and 0 for the first conversion after reset in scan
  logic [1:0] conversion_channel = 2'd0;
  logic   conversion_scan = 1'b0;
  logic [1:0] dout_chan_model = 2'd0;

  // Per-conversion records of the model
  integer strobes = 0;
  integer coarse_flips = 0, fine_flips = 0;

  // Edge counts, compared at every conversion start and reset
  integer top_rises = 0, valid_rises = 0;
  integer top_seen = 0, valid_seen = 0;
  integer enable_rises = 0, enable_seen = 0;

  // COVERAGE
  integer codes_seen[0:2047];       // mode * 1024 + code
  integer flips_seen[0:31];         // mode * 16 + (k - 1) * 2 + decision
  integer together_seen[0:1];
  integer coarse_ones_seen[0:1], middle_ones_seen[0:1];
  integer coarse_carry_seen[0:1], middle_carry_seen[0:1];
  integer change_seen[0:31];        // new mode * 16 + slot
  integer reset_seen[0:31];         // mode * 16 + slot
  integer channel_seen[0:15];       // mode * 8 + scan * 4 + channel
  integer chan_change_seen[0:31];   // mode * 16 + slot
  integer scan_change_seen[0:63];   // mode * 32 + new scan * 16 + slot
  integer reset_scan_seen[0:31];    // mode * 16 + slot of a reset followed by a scan
  integer conversions = 0, decisions = 0, flips = 0, mode_changes = 0, resets = 0;
  integer channel_changes = 0, scan_changes = 0;

  integer change_slot = -1;         // slot of the last mode change, until the next start
  logic   change_to = 1'b0;
  integer reset_slot = -1;          // slot of the last reset, until the first valid after it
  logic   reset_mode = 1'b0;
  logic   first_after_reset = 1'b0;
  integer chan_change_slot = -1;    // slot of the last channel pin change, until the next start
  integer scan_change_slot = -1;
  logic   scan_to = 1'b0;

  initial begin
    for (int i = 0; i < 2048; i++) codes_seen[i] = 0;
    for (int i = 0; i < 16; i++) channel_seen[i] = 0;
    for (int i = 0; i < 64; i++) scan_change_seen[i] = 0;
    for (int i = 0; i < 32; i++) begin
      flips_seen[i] = 0;
      change_seen[i] = 0;
      reset_seen[i] = 0;
      chan_change_seen[i] = 0;
      reset_scan_seen[i] = 0;
    end
    for (int i = 0; i < 2; i++) begin
      together_seen[i] = 0;
      coarse_ones_seen[i] = 0;
      middle_ones_seen[i] = 0;
      coarse_carry_seen[i] = 0;
      middle_carry_seen[i] = 0;
    end
  end

  // COMPARATOR
  // The comparator fires on cmp_clk as the circuit does, sees the threshold shifted
  // by the injected error, and resolves a few nanoseconds later. Its SR latch holds
  // the decision until the next strobe.
  function automatic integer error_for(input integer k, input integer x4, input integer t4);
    integer bound;
    bound = (k <= 4 && coarse_on) ? coarse_bound : (k >= 5 && k <= 8 && fine_on) ? fine_bound : 0;
    if (bound == 0) return 0;
    case (style)
      ADVERSE:
        if (x4 > t4) return (x4 - t4 <= bound) ? x4 - t4 : bound;
        else return (x4 - t4 - 1 >= -bound) ? x4 - t4 - 1 : -bound;
      SPREAD:  return draw(-bound, bound);
      default: return draw(0, 1) ? bound : -bound;
    endcase
  endfunction

  always @(posedge cmp_clk) begin : strobe
    integer t, e, k, mode_index;
    logic   decision, clean;
    real    delay;

    strobes = strobes + 1;
    k = strobes;
    mode_index = conversion_mode;
    `CHECK(state == CONVERT, "comparator clock outside a conversion")
    `CHECK(dacn === ~dacp, $sformatf("strobe %0d: dacn %05h is not the complement of dacp %05h", k, dacn, dacp))
    t = threshold(dacp);
    `CHECK(threshold(dacn) == -t, $sformatf("strobe %0d: n-side threshold %0d against %0d", k, threshold(dacn), t))
    `CHECK(t >= -511 && t <= 511, $sformatf("strobe %0d: threshold %0d outside the array", k, t))

    e = error_for(k, sampled_x, 4 * t);
    decision = sampled_x > 4 * t + e;
    clean = sampled_x > 4 * t;
    decisions = decisions + 1;
    if (decision != clean && k <= 8) begin
      flips = flips + 1;
      flips_seen[16 * mode_index + 2 * (k - 1) + decision] += 1;
      if (k <= 4) coarse_flips = coarse_flips + 1;
      else fine_flips = fine_flips + 1;
    end

    // Special paths: the shift capacitor and the three above it all at +1
    if (k == 4 && decision) begin
      if (dacp[7:0] == 8'hFF) coarse_ones_seen[mode_index] += 1;
      else coarse_carry_seen[mode_index] += 1;
    end
    if (k == 8 && decision) begin
      if (dacp[13:6] == 8'hFF) middle_ones_seen[mode_index] += 1;
      else middle_carry_seen[mode_index] += 1;
    end

    if (draw(0, 999) < 1000 * late_share) delay = draw(50, 10 * (PERIOD - high_time) - 20) / 10.0;
    else delay = draw(5, 50) / 10.0;
    cmp <= #(delay) decision;
  end

  always @(negedge trk_top) if (state == CONVERT) sampled_x = x_in;

  // EDGE COUNTS
  always @(posedge trk_top) top_rises = top_rises + 1;
  always @(posedge valid) valid_rises = valid_rises + 1;

  // CHANNEL ENABLES
  // Every change of mux_en is checked as it happens, so a pulse between two
  // samples is caught too.
  logic [3:0] mux_en_before = 4'd0;

  always @(mux_en) begin
    `CHECK((mux_en & (mux_en - 4'd1)) === 4'd0, $sformatf("mux_en %b is not one-hot or zero", mux_en))
    if (mux_en !== 4'd0) begin
      `CHECK(state == CONVERT && trk_in === 1'b1 && mux_en === 4'b0001 << conversion_channel,
             $sformatf("mux_en %b with trk_in %b, expected channel %0d", mux_en, trk_in, conversion_channel))
      if (mux_en_before === 4'd0) enable_rises = enable_rises + 1;
    end
    mux_en_before = mux_en;
  end

  task edges(input integer top_wanted, input integer valid_wanted, input string where);
    `CHECK(top_rises - top_seen == top_wanted,
           $sformatf("%s: trk_top rose %0d times, expected %0d", where, top_rises - top_seen, top_wanted))
    `CHECK(valid_rises - valid_seen == valid_wanted,
           $sformatf("%s: valid rose %0d times, expected %0d", where, valid_rises - valid_seen, valid_wanted))
    top_seen = top_rises;
    valid_seen = valid_rises;
  endtask

  // CONVERSION START
  task start;
    integer code, mode_index;
    logic   ended_whole;

    ended_whole = state == CONVERT && whole;
    if (ended_whole) begin
      mode_index = conversion_mode;
      code = ideal_code(sampled_x);
      `CHECK(strobes == 12, $sformatf("conversion had %0d comparator strobes, expected 12", strobes))
      `CHECK(dout === code,
             $sformatf("code %0d for input %0.2f LSB, expected %0d (%s mode, errors coarse %0d fine %0d style %0d, flips %0d and %0d)",
                       dout, sampled_x / 4.0, code, conversion_mode ? "slow" : "fast", coarse_on, fine_on,
                       style, coarse_flips, fine_flips))
      dout_model = (^dout === 1'bx) ? code : dout;
      `CHECK(dout_chan === conversion_channel,
             $sformatf("code %0d carries channel %0d, expected %0d (%s mode, scan %b)", code, dout_chan,
                       conversion_channel, conversion_mode ? "slow" : "fast", conversion_scan))
      dout_chan_model = (^dout_chan === 1'bx) ? conversion_channel : dout_chan;
      `CHECK(enable_rises - enable_seen == 1,
             $sformatf("the channel enables rose %0d times in the conversion, expected 1", enable_rises - enable_seen))
      conversions = conversions + 1;
      codes_seen[1024 * mode_index + code] += 1;
      channel_seen[8 * mode_index + 4 * conversion_scan + conversion_channel] += 1;
      if (chan_change_slot >= 0) begin
        chan_change_seen[16 * mode_index + chan_change_slot] += 1;
        channel_changes = channel_changes + 1;
      end
      if (scan_change_slot >= 0) begin
        scan_change_seen[32 * mode_index + 16 * scan_to + scan_change_slot] += 1;
        scan_changes = scan_changes + 1;
      end
      if (coarse_flips > 0 && fine_flips > 0) together_seen[mode_index] += 1;
      if (change_slot >= 0) begin
        change_seen[16 * change_to + change_slot] += 1;
        mode_changes = mode_changes + 1;
      end
      if (first_after_reset && reset_slot >= 0) begin
        reset_seen[16 * reset_mode + reset_slot] += 1;
        if (conversion_scan) reset_scan_seen[16 * reset_mode + reset_slot] += 1;
        resets = resets + 1;
        reset_slot = -1;
      end
    end
    if (state == HOLD) begin
      `CHECK(clock - release_clock >= 3 && clock - release_clock <= 4,
             $sformatf("first conversion %0d clocks after the reset release, expected 3 or 4", clock - release_clock))
    end
    edges(1, ended_whole, "conversion start");
    enable_seen = enable_rises;

    if (!scan_at_edge) conversion_channel = chan_at_edge;
    else if (state == HOLD) conversion_channel = 2'd0;
    else conversion_channel = conversion_channel + 2'd1;
    conversion_scan = scan_at_edge;

    first_after_reset = state == HOLD;
    previous_whole = ended_whole;
    state = CONVERT;
    start_clock = clock;
    conversion_mode = slow_at_edge;
    slot_clocks = slow_at_edge ? 8 : 1;
    whole = 1'b1;
    strobes = 0;
    coarse_flips = 0;
    fine_flips = 0;
    change_slot = -1;
    chan_change_slot = -1;
    scan_change_slot = -1;
  endtask

  // SAMPLES
  // Every output is checked half a nanosecond after each clock edge.
  task idle_outputs(input string where, input logic strobe_done);
    `CHECK(trk_top === 1'b0 && trk_in === 1'b0, $sformatf("%s: switches not open", where))
    if (strobe_done) `CHECK(cmp_clk === 1'b0, $sformatf("%s: comparator clock %b", where, cmp_clk))
    `CHECK(valid === 1'b0, $sformatf("%s: valid %b", where, valid))
    `CHECK(dout === 10'd0, $sformatf("%s: dout %0d before the first code", where, dout))
    `CHECK(mux_en === 4'd0, $sformatf("%s: mux_en %b", where, mux_en))
    `CHECK(dout_chan === 2'd0, $sformatf("%s: dout_chan %0d before the first code", where, dout_chan))
    `CHECK(^{drv_en, mode, dacp, dacn} !== 1'bx, $sformatf("%s: unknown output", where))
  endtask

  task sample(input logic low);
    integer c, h, slot, phase, sc;
    logic   rose;

    `CHECK(!(trk_in === 1'b1 && drv_en === 1'b1), "trk_in and drv_en both high")

    if (!low) begin
      rose = trk_top === 1'b1 && top_before !== 1'b1;
      top_before = trk_top;
      if (state == HOLD && rose) start;
      else if (state == CONVERT) begin
        c = clock - start_clock;
        if (rose) begin
          `CHECK(c == 16 * slot_clocks, $sformatf("conversion lasted %0d clocks, expected %0d", c, 16 * slot_clocks))
          start;
        end else if (c >= 16 * slot_clocks) begin
          fail($sformatf("no conversion start after %0d clocks", c));
          state = HOLD;
          release_clock = clock;
          whole = 1'b0;
        end
      end
    end

    case (state)
      RESET: idle_outputs("reset", clock > reset_clock);
      HOLD:  idle_outputs("hold", 1'b1);
      default: begin
        sc = slot_clocks;
        c = clock - start_clock;
        h = 2 * c + low;
        slot = c / sc;
        phase = c % sc;
        `CHECK(trk_top === (slot < 3), $sformatf("slot %0d half %0d: trk_top %b", slot, h, trk_top))
        `CHECK(trk_in === (h >= sc && h < 6 * sc + 1), $sformatf("slot %0d half %0d: trk_in %b", slot, h, trk_in))
        `CHECK(drv_en === (h < sc || h >= 8 * sc), $sformatf("slot %0d half %0d: drv_en %b", slot, h, drv_en))
        `CHECK(cmp_clk === (slot >= 4 && phase == sc - 1 && low),
               $sformatf("slot %0d half %0d: cmp_clk %b", slot, h, cmp_clk))
        `CHECK(mode === conversion_mode, $sformatf("slot %0d: mode %b in a %s conversion", slot, mode,
                                                 conversion_mode ? "slow" : "fast"))
        `CHECK(valid === (previous_whole && c == 0), $sformatf("slot %0d half %0d: valid %b", slot, h, valid))
        `CHECK(dout === dout_model, $sformatf("slot %0d: dout %0d changed from %0d", slot, dout, dout_model))
        `CHECK(dout_chan === dout_chan_model,
               $sformatf("slot %0d: dout_chan %0d changed from %0d", slot, dout_chan, dout_chan_model))
        `CHECK(mux_en === (trk_in === 1'b1 ? 4'b0001 << conversion_channel : 4'd0),
               $sformatf("slot %0d half %0d: mux_en %b with trk_in %b on channel %0d", slot, h, mux_en, trk_in,
                         conversion_channel))
        if (h < sc) begin
          `CHECK(dacp === ALL_ONES && dacn === ALL_ONES,
                 $sformatf("precharge: dacp %05h dacn %05h", dacp, dacn))
        end
        if (slot >= 4) begin
          `CHECK(dacn === ~dacp && dacp[19:18] === 2'b01,
                 $sformatf("slot %0d: dacp %05h dacn %05h not complementary with the dummy at mid", slot, dacp, dacn))
        end
      end
    endcase
  endtask

  always @(posedge clk) begin
    clock = clock + 1;
    slow_at_edge = slow;
    chan_at_edge = chan;
    scan_at_edge = scan;
    #0.5 sample(1'b0);
  end

  always @(negedge clk) #0.5 sample(1'b1);

  // RESET
  // A strobe under way when the reset comes ends at the next rising edge, since
  // the clock gate holds its enable through the low phase.
  always @(negedge rst_n) begin
    if (state != RESET) begin
      edges(0, 0, "reset");
      state = RESET;
      reset_clock = clock;
      whole = 1'b0;
      dout_model = 10'd0;
      dout_chan_model = 2'd0;
      enable_seen = enable_rises;
      #0.5 idle_outputs("reset taking effect", 1'b0);
    end
  end

  always @(posedge rst_n) begin
    state = HOLD;
    release_clock = clock;
    top_before = 1'b0;
  end

  // STIMULUS
  // A conversion takes its input and errors when trk_top rises, and an event is
  // placed by slot, clock within the slot and a fraction of a clock (f ns), all
  // counted from that edge. Fractions end in 0.3 ns to stay clear of the samples.
  real    t0 = 0.0;
  integer now_clocks = 1;     // clocks per slot of the conversion under way
  logic   stir = 1'b0;        // move chan and scan once in every conversion

  task next_conversion(input integer x4, input integer errors, input integer error_style, input real high);
    @(posedge trk_top);
    t0 = $realtime;
    now_clocks = slow ? 8 : 1;
    x_in = x4;
    coarse_on = errors[0];
    fine_on = errors[1];
    style = error_style;
    high_time = high;
    if (stir) fork stir_pins(); join_none
  endtask

  task automatic stir_pins;
    wait_until(draw(0, 15), draw(0, now_clocks - 1), fraction(1, 48));
    chan = draw(0, 3);
    scan = draw(0, 3) == 0;
  endtask

  task automatic wait_until(input integer slot, input integer clocks, input real fraction);
    real target;
    target = t0 + (slot * now_clocks + clocks) * PERIOD + fraction;
    if (target > $realtime) #(target - $realtime);
  endtask

  function automatic real fraction(input integer low, input integer high);
    return draw(low, high) + 0.3;
  endfunction

  task set_mode(input logic pin);
    wait_until(0, 0, 1.3);
    slow = pin;
  endtask

  function integer random_input;
    random_input = draw(-2080, 2080);
  endfunction

  task sweep(input logic mode_pin, input integer offset);
    set_mode(mode_pin);
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    for (int i = -4; i < 1028; i++)
      next_conversion(4 * (i - 511) - (i + offset) % 4, 0, ADVERSE, 25.0);
  endtask

  task error_runs(input logic mode_pin, input integer count);
    integer errors, error_style;
    set_mode(mode_pin);
    for (int i = 0; i < count; i++) begin
      errors = 1 + i % 3;
      error_style = (i / 3) % 3;
      next_conversion(random_input(), errors, error_style, 20.0 + 5.0 * draw(0, 2));
    end
  endtask

  task mode_changes_in_every_slot;
    integer clocks;
    for (int pass = 0; pass < 4; pass++) begin
      // An odd pass starts with one more change, so each slot sees both directions.
      if (pass % 2 == 1) begin
        next_conversion(random_input(), 0, ADVERSE, 25.0);
        wait_until(8, 0, 1.3);
        change_slot = 8;
        change_to = !slow;
        slow = !slow;
      end
      for (int s = 0; s < 16; s++) begin
        next_conversion(random_input(), draw(0, 3), draw(0, 2), 25.0);
        clocks = pass < 2 ? now_clocks - 1 : draw(0, now_clocks - 1);
        wait_until(s, clocks, fraction(1, 48));
        change_slot = s;
        change_to = !slow;
        slow = !slow;
        if (pass == 3) begin
          // a glitch on the pin inside the same conversion must leave the mode alone
          next_conversion(random_input(), 0, ADVERSE, 25.0);
          wait_until(s, 0, fraction(1, 20));
          slow = !slow;
          wait_until(s, now_clocks - 1, fraction(25, 48));
          slow = !slow;
        end
      end
    end
  endtask

  task flip_scan(input integer slot);
    scan_change_slot = slot;
    scan_to = !scan;
    scan = !scan;
  endtask

  task channel_changes_in_every_slot(input logic mode_pin);
    set_mode(mode_pin);
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    for (int pass = 0; pass < 4; pass++) begin
      // Passes 2 and 3 toggle scan as well, pass 3 after one more toggle, so
      // each slot sees scan rise and fall.
      if (pass == 3) begin
        next_conversion(random_input(), 0, ADVERSE, 25.0);
        wait_until(8, 0, 1.3);
        flip_scan(8);
      end
      for (int s = 0; s < 16; s++) begin
        next_conversion(random_input(), draw(0, 3), draw(0, 2), 25.0);
        wait_until(s, pass % 2 == 0 ? now_clocks - 1 : draw(0, now_clocks - 1), fraction(1, 48));
        chan_change_slot = s;
        chan = chan + 2'(draw(1, 3));
        if (pass >= 2) flip_scan(s);
      end
    end
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    scan = 1'b0;
  endtask

  task reset_in_every_slot(input logic mode_pin);
    integer first_clock, last_clock;
    real    first_fraction, last_fraction;
    set_mode(mode_pin);
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    for (int pass = 0; pass < 3; pass++)
      for (int s = 0; s < 16; s++) begin
        // pass 0 resets a running conversion, pass 1 the first one after a reset
        // and pass 2 holds the reset for many clocks
        if (pass != 1) next_conversion(random_input(), draw(0, 3), draw(0, 2), 25.0);
        first_clock = draw(0, now_clocks - 1);
        last_clock = pass == 2 ? first_clock + draw(2, 20) : draw(first_clock, now_clocks - 1);
        first_fraction = fraction(1, 40);
        last_fraction = last_clock == first_clock ? first_fraction + draw(2, 48 - first_fraction) : fraction(2, 47);
        wait_until(s, first_clock, first_fraction);
        reset_slot = s;
        reset_mode = conversion_mode;
        rst_n = 1'b0;
        // passes 1 and 2 restart a scan, which must begin at channel 0
        chan = draw(0, 3);
        scan = pass == 0 ? draw(0, 1) : 1'b1;
        wait_until(s, last_clock, last_fraction);
        rst_n = 1'b1;
        next_conversion(random_input(), draw(0, 3), draw(0, 2), 25.0);
      end
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    scan = 1'b0;
  endtask

  // COVERAGE HOLES
  // Every bin that the run never reached counts as a failure.
  task report_holes;
    for (int i = 0; i < 2048; i++)
      if (codes_seen[i] == 0) fail($sformatf("code %0d never checked in %s mode", i % 1024, i >= 1024 ? "slow" : "fast"));
    for (int i = 0; i < 32; i++) begin
      if (flips_seen[i] == 0)
        fail($sformatf("no flip of decision %0d to %0d in %s mode", (i % 16) / 2 + 1, i % 2, i >= 16 ? "slow" : "fast"));
      if (change_seen[i] == 0) fail($sformatf("no change to %s mode in slot %0d", i >= 16 ? "slow" : "fast", i % 16));
      if (reset_seen[i] == 0) fail($sformatf("no reset in slot %0d of a %s conversion", i % 16, i >= 16 ? "slow" : "fast"));
      if (chan_change_seen[i] == 0)
        fail($sformatf("no channel change in slot %0d of a %s conversion", i % 16, i >= 16 ? "slow" : "fast"));
      if (reset_scan_seen[i] == 0)
        fail($sformatf("no scan after a reset in slot %0d of a %s conversion", i % 16, i >= 16 ? "slow" : "fast"));
    end
    for (int i = 0; i < 64; i++)
      if (scan_change_seen[i] == 0)
        fail($sformatf("no change of scan to %0d in slot %0d of a %s conversion", (i / 16) % 2, i % 16,
                       i >= 32 ? "slow" : "fast"));
    for (int i = 0; i < 16; i++)
      if (channel_seen[i] == 0)
        fail($sformatf("no code from channel %0d with scan %0d in %s mode", i % 4, (i / 4) % 2, i >= 8 ? "slow" : "fast"));
    for (int m = 0; m < 2; m++) begin
      if (together_seen[m] == 0) fail($sformatf("no coarse and fine flips together in mode %0d", m));
      if (coarse_ones_seen[m] == 0) fail($sformatf("no coarse all-ones case in mode %0d", m));
      if (middle_ones_seen[m] == 0) fail($sformatf("no middle all-ones case in mode %0d", m));
      if (coarse_carry_seen[m] == 0) fail($sformatf("no carry after D8 in mode %0d", m));
      if (middle_carry_seen[m] == 0) fail($sformatf("no carry after D4 in mode %0d", m));
    end
  endtask

  // WATCHDOG
  // A control that stops converting ends the run as a failure.
  always @(posedge clk)
    if (state != RESET && clock - (state == CONVERT ? start_clock : release_clock) > 16 * 8 + 8) begin
      fail("the control stopped converting");
      finish;
    end

  task finish;
    integer missing;
    missing = failures;
    report_holes();
    missing = failures - missing;
    $display("failures = %0d", failures);
    $display("holes = %0d", missing);
    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("decisions = %0d", decisions);
    $display("flips = %0d", flips);
    $display("mode_changes = %0d", mode_changes);
    $display("resets = %0d", resets);
    $display("channel_changes = %0d", channel_changes);
    $display("scan_changes = %0d", scan_changes);
    if (log_file != 0) $fclose(log_file);
    $finish(0);
  endtask

  // SEQUENCE
  initial begin
    string path;

    if ($value$plusargs("log=%s", path)) begin
      log_file = $fopen(path, "w");
      if (log_file == 0) $fatal(1, "cannot open %s", path);
    end
    void'($value$plusargs("coarse=%d", coarse_bound));
    void'($value$plusargs("fine=%d", fine_bound));

    #(2.3 * PERIOD) rst_n = 1'b1;

    stir = 1'b1;
    sweep(1'b0, 0);
    sweep(1'b1, 2);
    error_runs(1'b0, 2700);
    error_runs(1'b1, 360);
    stir = 1'b0;
    scan = 1'b0;
    mode_changes_in_every_slot();
    channel_changes_in_every_slot(1'b0);
    channel_changes_in_every_slot(1'b1);
    reset_in_every_slot(1'b0);
    reset_in_every_slot(1'b1);
    set_mode(1'b0);
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    next_conversion(random_input(), 0, ADVERSE, 25.0);
    #(PERIOD) finish();
  end

endmodule
