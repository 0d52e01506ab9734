// Wake-up sequencer

`timescale 1ns / 1ps

module wake_seq #(
    parameter int BiasCycles   = 56,
    parameter int SettleCycles = 32
) (
    input  logic clk,
    input  logic en,
    output logic rst,
    output logic valid
);

  localparam int Last = BiasCycles + SettleCycles;

  logic [1:0] sync;
  logic [$clog2(Last+1)-1:0] count;

  // synchronise enable, clear on its fall
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // count the bias wait, then the settling time
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count <= '0;
      rst   <= 1'b1;
      valid <= 1'b0;
    end else if (sync[1]) begin
      if (count != Last[$bits(count)-1:0]) count <= count + 1'b1;
      rst   <= count < BiasCycles[$bits(count)-1:0] - 1'b1;
      valid <= count >= Last[$bits(count)-1:0] - 1'b1;
    end
  end

endmodule
