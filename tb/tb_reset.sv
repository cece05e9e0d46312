`timescale 1ns/1ps

// Checks that no output of fossa_ctrl is X or Z after reset, whatever its inputs hold.
module tb_reset;

  logic       clk = 1'b1;
  logic       rst_n;
  logic [5:0] u_a = 'x;
  logic [3:0] u_d = 'x;
  logic       u_we = 1'bx;
  logic       u_re = 1'bx;
  logic [3:0] q = 'x;

  logic [5:0] a;
  logic [3:0] d;
  logic       we, re;
  logic [4:0] pw, code;
  logic       ready, fail;

  logic [23:0] outputs, unknown;
  int passed = 0;
  int failed = 0;

  fossa_ctrl dut (
    .clk, .rst_n, .u_a, .u_d, .u_we, .u_re,
    .a, .d, .we, .re, .pw, .q, .ready, .fail, .code
  );

  assign outputs = {code, fail, ready, pw, re, we, d, a};

  task automatic sample();
    logic [23:0] now;
    for (int i = 0; i < $bits(outputs); i++)
      now[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    unknown |= now;
    if (now == '0)
      passed++;
    else
      failed++;
  endtask

  initial begin
    unknown = '0;

    // Reset from power-up with no clock edge at all
    rst_n = 1'b0;
    #3 sample();

    // Clock runs in reset with unknown inputs
    repeat (4) begin
      #5 clk = ~clk;
      #1 sample();
    end

    // Release while CLK is high, check before the next falling edge
    #1 rst_n = 1'b1;
    #1 sample();

    $display("reset_unknowns = %0d", $countones(unknown));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
