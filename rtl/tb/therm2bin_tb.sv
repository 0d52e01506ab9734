// Output encoder testbench

`timescale 1ns / 1ps

module therm2bin_tb;

  localparam real Period = 3.472;
  localparam int RandomCodes = 300;

  logic clk = 1'b0;
  logic en;
  logic [6:0] therm = '0;
  logic [6:0] held = '0;
  logic [2:0] dout;
  logic clkout;
  int enabled_edges = 0;
  int checks = 0;
  int failures = 0;
  int seed = 7321;

  therm2bin dut (.clk(clk), .en(en), .therm(therm), .dout(dout), .clkout(clkout));

  always #(Period / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 10) $display("mismatch at %0.3f ns: %s", $realtime, message);
  endtask

  // reference model: DOUT at each rise of CLKOUT is the count of ones held at the rise before
  always @(posedge clk) begin
    logic [2:0] expected;
    #0.01;
    expected = enabled_edges > 0 ? 3'($countones(held)) : 3'd0;
    checks++;
    if (dout !== expected) fail($sformatf("dout %b, model %0d (bits %b)", dout, expected, held));
    held = therm;
    if (en) enabled_edges++;
  end

  // clear with enable low
  always @(negedge en) begin
    enabled_edges = 0;
    #0.01;
    checks++;
    if (dout !== 3'd0) fail($sformatf("dout %b after enable fell", dout));
  end

  // DOUT may change only as clk0 falls, unless enable clears it
  always @(dout) begin
    if (en && clk !== 1'b0) fail($sformatf("dout changed to %b while clk0 was high", dout));
  end

  // CLKOUT follows clk0
  always @(clk) begin
    #0.01;
    checks++;
    if (clkout !== clk) fail($sformatf("clkout %b with clk0 %b", clkout, clk));
  end

  // apply one code per period while clk90 would be high, sometimes late in that phase
  task automatic apply(input logic [6:0] code);
    real late;
    @(posedge clk);
    late = ($urandom(seed) % 100) / 100.0 * Period / 2;
    #(Period / 4 + late);
    therm = code;
  endtask

  function automatic logic [6:0] thermometer(input int level);
    return 7'((1 << level) - 1);
  endfunction

  initial begin
    $display("therm2bin bench: thermometer codes, single bubbles, random codes, enable pulses");

    // enable falls from unknown at power-up, as in the reset test
    en = 1'b0;
    repeat (2) @(posedge clk);
    #(Period * 0.37);
    en = 1'b1;

    // every thermometer code, up and down
    for (int level = 0; level <= 7; level++) apply(thermometer(level));
    for (int level = 7; level >= 0; level--) apply(thermometer(level));

    // every code with one bit flipped
    for (int level = 0; level <= 7; level++)
      for (int bit_index = 0; bit_index < 7; bit_index++)
        apply(thermometer(level) ^ 7'(1 << bit_index));

    // enable pulses between codes
    for (int pulse = 0; pulse < 4; pulse++) begin
      apply(thermometer(7 - pulse));
      #(Period * 0.1);
      en = 1'b0;
      repeat (1 + pulse) apply(thermometer(pulse + 2));
      #(Period * 0.2);
      en = 1'b1;
    end

    // random codes
    for (int index = 0; index < RandomCodes; index++) apply(7'($urandom(seed)));
    repeat (3) @(posedge clk);
    #1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
