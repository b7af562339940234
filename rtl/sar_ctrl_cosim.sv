// Port view of sar_ctrl for the ngspice d_cosim model.
`timescale 1ns / 1ps

// d_cosim maps the leftmost bit of a port to the first node of its bridge, and
// it mishandles ports wider than 24 bits, so the ports are ascending and narrow.
module sar_ctrl_cosim (
    input  logic [0:6]  controls,   // clk rst_n slow chan0 chan1 scan cmp
    output logic [0:4]  phases,     // trk_top trk_in drv_en cmp_clk mode
    output logic [0:3]  mux_en,
    output logic [0:19] dacp,
    output logic [0:19] dacn,
    output logic [0:12] result      // dout0 to dout9, valid, dout_chan0 dout_chan1
);

  logic [3:0]  mux_en_bits;
  logic [19:0] dacp_bits, dacn_bits;
  logic [9:0]  dout;
  logic        valid;
  logic [1:0]  dout_chan;

  sar_ctrl control (
      .clk      (controls[0]),
      .rst_n    (controls[1]),
      .slow     (controls[2]),
      .chan     ({controls[4], controls[3]}),
      .scan     (controls[5]),
      .cmp      (controls[6]),
      .trk_top  (phases[0]),
      .trk_in   (phases[1]),
      .drv_en   (phases[2]),
      .cmp_clk  (phases[3]),
      .mode     (phases[4]),
      .mux_en   (mux_en_bits),
      .dacp     (dacp_bits),
      .dacn     (dacn_bits),
      .dout     (dout),
      .valid    (valid),
      .dout_chan(dout_chan)
  );

  for (genvar k = 0; k < 4; k++) begin : switches
    assign mux_en[k] = mux_en_bits[k];
  end

  for (genvar k = 0; k < 20; k++) begin : halves
    assign dacp[k] = dacp_bits[k];
    assign dacn[k] = dacn_bits[k];
  end

  for (genvar k = 0; k < 10; k++) begin : bits
    assign result[k] = dout[k];
  end

  assign result[10] = valid;
  assign result[11] = dout_chan[0];
  assign result[12] = dout_chan[1];

endmodule
