// Wake-up sequencer reset test

`timescale 1ns / 1ps

module wake_seq_reset_tb;

  localparam real Period = 3.472;

  logic clk = 1'b0;
  logic en;
  logic rst, valid;
  int checks = 0;
  int unknowns = 0;

  wake_seq dut (.clk(clk), .en(en), .rst(rst), .valid(valid));

  task automatic check_known(input string where);
    checks += 2;
    if ($isunknown(rst)) begin
      unknowns++;
      $display("rst unknown %s at %0.3f ns", where, $realtime);
    end
    if ($isunknown(valid)) begin
      unknowns++;
      $display("valid unknown %s at %0.3f ns", where, $realtime);
    end
  endtask

  initial begin
    $display("wake_seq reset test: enable low from power-up, clock stopped, then running");

    // enable low from the start, no clock yet
    en = 1'b0;
    #1;
    check_known("with enable low and no clock");

    // clock running with enable low
    repeat (4) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      check_known("with enable low and the clock running");
    end

    // enable high, outputs must stay known every cycle
    en = 1'b1;
    repeat (200) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      check_known("after enable");
    end

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
