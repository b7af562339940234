// Sequencer and redundant search of the alpsar converter.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,    // asynchronous, released on clk
    input  logic        slow,
    input  logic [1:0]  chan,     // channel of the next conversion
    input  logic        scan,     // 1: channel advances every conversion
    input  logic        cmp,      // 1: input above the threshold
    output logic        trk_top,
    output logic        trk_in,
    output logic        drv_en,
    output logic [19:0] dacp,
    output logic [19:0] dacn,
    output logic        cmp_clk,
    output logic        mode,
    output logic [3:0]  mux_en,
    output logic [9:0]  dout,
    output logic        valid,
    output logic [1:0]  dout_chan // channel of the code on dout
);

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // PRESCALER AND MODE
  logic [2:0] phase;      // clock within a slow slot
  logic [3:0] slot;
  logic       slot_end;   // last clock of the slot
  logic [3:0] slot_next;
  logic [2:0] phase_next;
  logic       mode_next;

  assign slot_end   = !mode || phase == 3'd7;
  assign slot_next  = slot_end ? slot + 4'd1 : slot;
  assign phase_next = slot_end ? 3'd0 : phase + 3'd1;
  assign mode_next  = (slot_end && slot == 4'd15) ? slow : mode;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= 3'd0;
      mode  <= 1'b0;
    end else begin
      phase <= phase_next;
      mode  <= mode_next;
    end

  // SLOT CLOCK
  // The once-a-slot registers run on the gated clock, enabled in the last
  // clock of every slot, so in slow mode they see one edge in eight.
  logic slot_clk;

  sg13g2_lgcp_1 slot_gate (
      .GCLK(slot_clk),
      .CLK (clk),
      .GATE(slot_end)
  );

  // PHASE FLOPS
  // A half-clock event is the posedge window delayed by a negedge flop. In
  // slow mode the middle of slot 0 falls on a rising edge (clock 4), so the
  // posedge copies take those events there.
  logic track_window, track_slow, track_late;
  logic drive_early, drive_late;
  logic started;
  logic precharge_next;
  logic track_next;

  assign track_next = slot_next <= 4'd2 && !(mode_next && slot_next == 4'd0 && phase_next < 3'd4);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      track_window <= 1'b0;
      track_slow   <= 1'b0;
      drive_early  <= 1'b1;
      valid        <= 1'b0;
    end else begin
      track_window <= track_next;
      track_slow   <= track_next && mode_next;
      drive_early  <= slot_next >= 4'd4 || (mode_next && slot_next == 4'd0 && phase_next < 3'd4);
      valid        <= started && slot_end && slot == 4'd15;
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      track_late <= 1'b0;
      drive_late <= 1'b1;
    end else begin
      track_late <= track_window;
      drive_late <= slot >= 4'd4;
    end

  // Break before make: the input switches close only once the drivers are off.
  assign drv_en = drive_early || drive_late;
  assign trk_in = (track_late || track_slow) && !drv_en;

  // COMPARATOR CLOCK
  // The clock gate runs on the inverted clock, so cmp_clk is the low phase of
  // the last clock of a decision slot and cannot glitch.
  logic clk_n;
  logic fire;

  assign clk_n = ~clk;
  assign fire  = started && slot_end && slot >= 4'd4;

  sg13g2_lgcp_1 cmp_gate (
      .GCLK(cmp_clk),
      .CLK (clk_n),
      .GATE(fire)
  );

  // SEARCH
  // Capacitor c (weights 256 down to 1) owns halves 2c and 2c+1. State +1 is
  // both halves at VREFT, 0 is half a only, -1 is neither.
  localparam logic [1:0] UP = 2'b11, MID = 2'b01, DOWN = 2'b00;

  logic [17:0] halves, halves_next;
  logic [17:0] halves_n;         // n side, opposite in conversion
  logic [11:1] bits, bits_next;    // D11 first, after the all-ones rules
  logic        precharge;
  logic [10:0] sum;
  logic [1:0]  channel;

  function automatic logic [1:0] level(input logic decision);
    return decision ? UP : DOWN;
  endfunction

  always_comb begin
    halves_next = halves;
    bits_next   = bits;

    case (slot)
      4'd3: begin
        halves_next = {9{MID}};
        halves_next[7:6] = UP;    // capacitor 32 starts at +1
      end

      4'd4: begin
        bits_next[11] = cmp;
        halves_next[1:0] = level(cmp);
      end
      4'd5: begin
        bits_next[10] = cmp;
        halves_next[3:2] = level(cmp);
      end
      4'd6: begin
        bits_next[9] = cmp;
        halves_next[5:4] = level(cmp);
      end

      // Carry after D8: the lowest coarse capacitor at -1 and every one below
      // it go to mid. With D11 to D9 all ones there is none, so D8 reads 0.
      4'd7: begin
        bits_next[8] = cmp && !(bits[11] && bits[10] && bits[9]);
        halves_next[7:6] = MID;
        if (bits_next[8]) begin
          halves_next[5:4] = MID;
          if (bits[9]) halves_next[3:2] = MID;
          if (bits[9] && bits[10]) halves_next[1:0] = MID;
        end
        halves_next[13:12] = UP;  // capacitor 4 takes the middle shift
      end

      4'd8: begin
        bits_next[7] = cmp;
        halves_next[7:6] = level(cmp);
      end
      4'd9: begin
        bits_next[6] = cmp;
        halves_next[9:8] = level(cmp);
      end
      4'd10: begin
        bits_next[5] = cmp;
        halves_next[11:10] = level(cmp);
      end

      // Carry after D4, as after D8 one stage lower
      4'd11: begin
        bits_next[4] = cmp && !(bits[7] && bits[6] && bits[5]);
        halves_next[13:12] = MID;
        if (bits_next[4]) begin
          halves_next[11:10] = MID;
          if (bits[5]) halves_next[9:8] = MID;
          if (bits[5] && bits[6]) halves_next[7:6] = MID;
        end
      end

      4'd12: begin
        bits_next[3] = cmp;
        halves_next[13:12] = level(cmp);
      end
      4'd13: begin
        bits_next[2] = cmp;
        halves_next[15:14] = level(cmp);
      end
      4'd14: begin
        bits_next[1] = cmp;
        halves_next[17:16] = level(cmp);
      end

      4'd15: halves_next = '1;

      default: ;
    endcase
  end

  // Overlap addition of the three nibbles, D0 being the decision now at cmp
  assign sum = {1'b0, bits[11:8], 6'd0} + {4'd0, bits[7:4], 3'd0} + {7'd0, bits[3:1], cmp};

  // SLOT REGISTERS
  always_ff @(posedge slot_clk or negedge reset_n)
    if (!reset_n) begin
      slot      <= 4'd15;     // the hold slot lets the bootstraps charge
      started   <= 1'b0;
      trk_top   <= 1'b0;
      precharge <= 1'b1;
      halves    <= '1;
      bits      <= '0;
      dout      <= '0;
      halves_n  <= '1;
      channel   <= 2'd0;
      dout_chan <= 2'd0;
    end else begin
      slot      <= slot + 4'd1;
      trk_top   <= slot == 4'd15 || slot <= 4'd1;
      halves    <= halves_next;
      bits      <= bits_next;
      halves_n  <= (slot == 4'd15 || slot <= 4'd2) ? '1 : ~halves_next;

      // The channel is taken on the edge at which mode takes slow. In scan the
      // first conversion after reset stays on channel 0.
      if (slot == 4'd15) begin
        started <= 1'b1;
        channel <= scan ? channel + {1'b0, started} : chan;
        if (started) begin
          dout      <= sum[10] ? 10'd1023 : sum[9:0];
          dout_chan <= channel;
        end
      end

      if (slot == 4'd15) precharge <= 1'b1;
      else if (slot == 4'd3) precharge <= 1'b0;
    end

  // DUMMY AND OUTPUTS
  // The dummy rests at mid (half a high) in conversion, so only half b and
  // its complement on the n side follow the precharge.
  assign dacp = {precharge, 1'b1, halves};
  assign dacn = {1'b1, precharge, halves_n};

  // CHANNEL SWITCHES
  // The channel only changes at the start of slot 0, while trk_in is low, so
  // the enables cannot glitch.
  for (genvar k = 0; k < 4; k++) begin : switches
    assign mux_en[k] = trk_in && channel == k;
  end

endmodule
