// Thermometer-to-binary output encoder

`timescale 1ns / 1ps

module therm2bin (
    input  logic       clk,
    input  logic       en,
    input  logic [6:0] therm,
    output logic [2:0] dout,
    output logic       clkout
);

  logic [2:0] count;

  // count the ones, so a bubble moves the code by one step at most
  function automatic logic [2:0] ones(input logic [6:0] bits);
    ones = '0;
    for (int index = 0; index < 7; index++) ones += {2'b00, bits[index]};
  endfunction

  // The retime latches are transparent while clk90 is high, and a late decision moves the bits
  // until the comparators reset as clk0 falls, so the count is taken as clk0 rises, a quarter
  // period from either edge of clk90.
  always_ff @(posedge clk or negedge en) begin
    if (!en) count <= '0;
    else count <= ones(therm);
  end

  // launch DOUT half a period later, centred on the rise of CLKOUT
  always_ff @(negedge clk or negedge en) begin
    if (!en) dout <= '0;
    else dout <= count;
  end

  assign clkout = clk;

endmodule
