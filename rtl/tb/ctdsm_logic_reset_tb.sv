// Logic reset test

`timescale 1ns / 1ps

module ctdsm_logic_reset_tb;

  localparam real Period = 3.472;

  logic clk = 1'b0;
  logic en;
  logic [6:0] therm = 7'b0001111;
  logic rst, valid, clkout;
  logic [2:0] dout;
  int checks = 0;
  int unknowns = 0;
  int seed = 911;

  ctdsm_logic dut (
      .clk(clk),
      .en(en),
      .therm(therm),
      .rst(rst),
      .valid(valid),
      .dout(dout),
      .clkout(clkout)
  );

  task automatic check_known(input string where);
    logic [5:0] outputs;
    outputs = {rst, valid, dout, clkout};
    checks += $bits(outputs);
    for (int index = 0; index < $bits(outputs); index++) begin
      if ($isunknown(outputs[index])) begin
        unknowns++;
        $display("output bit %0d of {rst, valid, dout, clkout} unknown %s at %0.3f ns", index, where, $realtime);
      end
    end
  endtask

  task automatic cycle(input string where);
    #(Period / 4) therm = 7'((1 << ($urandom(seed) % 8)) - 1);
    #(Period / 4) clk = 1'b1;
    check_known(where);
    #(Period / 2) clk = 1'b0;
    check_known(where);
  endtask

  initial begin
    $display("ctdsm_logic reset test: enable low from power-up, clock stopped, then running");

    // enable low from the start, no clock yet
    en = 1'b0;
    #1;
    check_known("with enable low and no clock");

    // clock running with enable low
    repeat (4) cycle("with enable low and the clock running");

    // enable high, outputs must stay known every cycle
    en = 1'b1;
    repeat (200) cycle("after enable");

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
