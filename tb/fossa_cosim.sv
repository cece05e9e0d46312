`timescale 1ns/1ps

// Co-simulation top for ngspice d_cosim: fossa_ctrl driven by the user pattern.
module fossa_cosim (
  input  wire [5:0]  in,    // {q[3:0], rst_n, clk}
  output wire [23:0] out    // {code, fail, ready, pw, re, we, d, a}
);

  wire       clk   = in[0];
  wire       rst_n = in[1];
  wire [3:0] q     = in[5:2];

  wire [5:0] u_a;
  wire [3:0] u_d;
  wire       u_we, u_re;

  wire [5:0] a;
  wire [3:0] d;
  wire       we, re, ready, fail;
  wire [4:0] pw, code;

  fossa_pattern pattern (
    .clk, .rst_n, .ready, .u_a, .u_d, .u_we, .u_re
  );

  fossa_ctrl ctrl (
    .clk, .rst_n, .u_a, .u_d, .u_we, .u_re,
    .a, .d, .we, .re, .pw, .q, .ready, .fail, .code
  );

  assign out = {code, fail, ready, pw, re, we, d, a};

endmodule
