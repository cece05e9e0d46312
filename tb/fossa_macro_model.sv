`timescale 1ns/1ps

// Behavioural Fossa macro with the macro's own latency and a write that needs a minimum pulse code.
module fossa_macro_model #(
  parameter int  PASS_CODE = 0,     // smallest code that writes, 32 for none
  parameter real ACCESS_NS = 2.0    // read access after CLK rising
) (
  input  logic       clk,
  input  logic [5:0] a,
  input  logic [3:0] d,
  input  logic       we,
  input  logic       re,
  input  logic [4:0] pw,
  output logic [3:0] q
);

  int pass_code;

  logic [3:0] memory [0:63];
  logic [5:0] a_latched;
  logic [3:0] d_latched;
  logic       we_latched, re_latched;
  logic [4:0] pw_latched;

  initial begin
    pass_code = PASS_CODE;
    void'($value$plusargs("pass_code=%d", pass_code));
    q = 'x;
  end

  // INPUT LATCHES
  always_latch
    if (!clk) begin
      a_latched  = a;
      d_latched  = d;
      we_latched = we;
      re_latched = re;
      pw_latched = pw;
    end

  // COMMAND
  // Read data goes unknown at CLK rising and settles after the access time, so
  // a read sampled too early shows as X.
  always @(posedge clk) begin
    if (we_latched === 1'b1) begin
      if (pw_latched >= pass_code)
        memory[a_latched] = d_latched;
    end else if (re_latched === 1'b1) begin
      q = 'x;
      #(ACCESS_NS) q = memory[a_latched];
    end else if (we_latched !== 1'b0 || re_latched !== 1'b0) begin
      memory[a_latched] = 'x;
      q = 'x;
    end
  end

endmodule
