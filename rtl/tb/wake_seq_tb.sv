// Wake-up sequencer testbench

`timescale 1ns / 1ps

module wake_seq_tb;

  localparam real Period = 3.472;
  localparam int ReleaseEdge = 2 + 56;
  localparam int ValidEdge = ReleaseEdge + 32;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst, valid;
  int edges = 0;
  int checks = 0;
  int failures = 0;
  int seed = 20261;
  int high, low;

  wake_seq dut (.clk(clk), .en(en), .rst(rst), .valid(valid));

  always #(Period / 2) clk = ~clk;

  // reference model: rising edges seen with enable high
  always @(posedge clk or negedge en) begin
    if (!en) edges <= 0;
    else edges <= edges + 1;
  end

  task automatic compare(input string where);
    logic expect_rst, expect_valid;
    expect_rst = !(en && edges >= ReleaseEdge);
    expect_valid = en && edges >= ValidEdge;
    checks++;
    if (rst !== expect_rst || valid !== expect_valid) begin
      failures++;
      if (failures <= 10)
        $display("mismatch %s at %0.3f ns: edges %0d rst %b (model %b) valid %b (model %b)",
                 where, $realtime, edges, rst, expect_rst, valid, expect_valid);
    end
  endtask

  // check a quarter period after every rising edge
  always @(posedge clk) begin
    #(Period / 4);
    compare("after edge");
  end

  // check right after every enable change
  always @(en) begin
    #0.01;
    compare("after enable");
  end

  // drive enable between clock edges
  task automatic hold(input int cycles);
    repeat (cycles) @(posedge clk);
    #(Period * 0.37);
  endtask

  initial begin
    $display("wake_seq bench: full wake-up, then random enable pulses");
    hold(3);
    en = 1'b1;
    hold(ValidEdge + 20);
    en = 1'b0;
    hold(5);

    // enable pulses of random length, some cut mid-sequence
    for (int pulse = 0; pulse < 40; pulse++) begin
      high = $urandom(seed) % (ValidEdge + 40);
      low = 1 + $urandom(seed) % 6;
      en = 1'b1;
      hold(high);
      en = 1'b0;
      hold(low);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
