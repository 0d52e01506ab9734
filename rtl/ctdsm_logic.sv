// Digital part of ctdsm

`timescale 1ns / 1ps

module ctdsm_logic (
    input  logic       clk,
    input  logic       en,
    input  logic [6:0] therm,
    output logic       rst,
    output logic       valid,
    output logic [2:0] dout,
    output logic       clkout
);

  wake_seq sequencer (
      .clk  (clk),
      .en   (en),
      .rst  (rst),
      .valid(valid)
  );

  therm2bin encoder (
      .clk   (clk),
      .en    (en),
      .therm (therm),
      .dout  (dout),
      .clkout(clkout)
  );

endmodule
