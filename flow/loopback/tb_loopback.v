// testbench of the loopback block
`timescale 1ns/1ps

module tb_loopback;

  reg  clk = 1'b0;
  reg  rst_n = 1'b0;
  wire error;

  integer clean_cycles = 300;
  integer inject_at = 300;
  integer cycle;
  integer ones = 0;
  reg     flipped;

  loopback dut (.clk(clk), .rst_n(rst_n), .error(error));

  always #2.5 clk = ~clk;

  initial begin
    // +inject_at=N moves the forced bit into the clean window, which must fail
    if ($value$plusargs("inject_at=%d", inject_at))
      $display("forced bit error at cycle %0d", inject_at);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    for (cycle = 0; cycle < clean_cycles + 20; cycle = cycle + 1) begin
      @(negedge clk);

      // Two PRBS7 periods hold exactly 128 ones, which an all-zero stream would
      // not, although the checker would accept it.
      if (cycle < 254)
        ones = ones + dut.transmitter.A;
      if (cycle == 254 && ones != 128) begin
        $display("FAIL: %0d ones in 254 sent bits, 128 expected", ones);
        $fatal(1);
      end

      // The receiver's model reads AP alone, so the pair is checked here.
      if (dut.receiver.AN !== ~dut.receiver.AP) begin
        $display("FAIL: receiver inputs AP %b and AN %b at cycle %0d are not complementary",
                 dut.receiver.AP, dut.receiver.AN, cycle);
        $fatal(1);
      end

      // Force the chain output for exactly one clock, so one received bit is wrong.
      if (cycle == inject_at) begin
        flipped = ~dut.chain_16.Y;
        force dut.chain_16.Y = flipped;
      end
      if (cycle == inject_at + 1)
        release dut.chain_16.Y;

      if (cycle < clean_cycles && error !== 1'b0) begin
        $display("FAIL: error is %b at cycle %0d with no bit error applied", error, cycle);
        $fatal(1);
      end
    end

    if (error !== 1'b1) begin
      $display("FAIL: error stayed %b after the forced bit error", error);
      $fatal(1);
    end

    $display("PASS: %0d clean cycles, forced bit error detected", clean_cycles);
    $finish;
  end

endmodule
