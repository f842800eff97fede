`timescale 1ps / 1fs

// Reset test: no output of homingtimer_logic may be unknown once POR_N and RST_N have been low
module homingtimer_reset_tb;

  logic       por_n, rst_n, rclk = 1'b0;
  logic       pclk = 1'b0, p = 1'b0;
  logic       sample0 = 1'b0, sample1 = 1'b0, sample2 = 1'b0;
  logic [7:0] fine = 8'hxx;
  logic [7:0] code;
  logic       valid, over, chop, range_end, done;
  int         unknowns = 0;

  homingtimer_logic dut (.*);

  always #2000 rclk = ~rclk;

  task automatic check_outputs();
    logic [12:0] outputs;

    outputs = {code, valid, over, chop, range_end, done};
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
  endtask

  // Supplies come up with every input unknown, then POR_N and RST_N are pulled low
  initial begin
    #10;
    por_n = 1'b0;
    rst_n = 1'b0;
    #5000;
    check_outputs();

    por_n = 1'b1;
    #5000;
    check_outputs();

    rst_n = 1'b1;
    repeat (4) @(posedge rclk);
    #100;
    check_outputs();

    rst_n = 1'b0;
    #5000;
    check_outputs();

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
