`timescale 1ns/1ps

// Self-checking testbench of fossa_ctrl around the macro model at several pass codes.
module tb_ctrl;

  localparam int MARGIN        = 3;
  localparam int SEARCH_CYCLES = 25;    // falling edges from reset release to READY
  localparam int FAIL_CYCLES   = 5;     // the same when code 31 misses
  localparam int NEVER         = 32;    // pass code that no pulse reaches
  localparam int OPERATIONS    = 40;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic [5:0] u_a, pattern_a;
  logic [3:0] u_d, pattern_d;
  logic       u_we, u_re, pattern_we, pattern_re;
  logic [5:0] a;
  logic [3:0] d, q;
  logic       we, re;
  logic [4:0] pw, code;
  logic       ready, fail;
  logic       noise_on;

  int passed = 0;
  int failed = 0;

  always #5 clk = ~clk;

  fossa_ctrl #(.MARGIN(MARGIN)) dut (
    .clk, .rst_n, .u_a, .u_d, .u_we, .u_re,
    .a, .d, .we, .re, .pw, .q, .ready, .fail, .code
  );

  fossa_macro_model macro (.clk, .a, .d, .we, .re, .pw, .q);

  fossa_pattern pattern (
    .clk, .rst_n, .ready,
    .u_a(pattern_a), .u_d(pattern_d), .u_we(pattern_we), .u_re(pattern_re)
  );

  // USER PORT
  // Commands are pushed at the user port during the search to show that the
  // controller ignores them. They stop before READY can rise.
  logic [5:0] noise;
  always @(negedge clk) noise <= $urandom;

  assign u_a  = noise_on ? noise         : pattern_a;
  assign u_d  = noise_on ? noise[3:0]    : pattern_d;
  assign u_we = noise_on ? noise[4]      : pattern_we;
  assign u_re = noise_on ? noise[5]      : pattern_re;

  task automatic check(input bit condition, input string what);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic logic [3:0] expected_read(input int operation);
    logic [3:0] row_values [4]   = '{4'h5, 4'hA, 4'h3, 4'hC};
    logic [3:0] shared_values [4] = '{4'h6, 4'h9, 4'hE, 4'h1};
    if (operation < 32)
      return row_values[(operation - 16) / 4];
    return shared_values[operation - 36];
  endfunction

  // ONE PASS CODE
  task automatic run_case(input int pass_code);
    int edges;
    int expected_code;
    bit expect_fail;
    bit search_clean;

    expect_fail   = pass_code > 31;
    expected_code = expect_fail ? 31 : ((pass_code + MARGIN > 31) ? 31 : pass_code + MARGIN);

    macro.pass_code = pass_code;
    for (int word = 0; word < 64; word++)
      macro.memory[word] = 'x;

    @(posedge clk);
    rst_n    = 1'b0;
    noise_on = 1'b1;
    @(posedge clk);
    rst_n = 1'b1;

    // Search, one falling edge at a time
    edges = 0;
    search_clean = 1'b1;
    while (ready !== 1'b1 && edges < 100) begin
      @(negedge clk);
      #1;
      edges++;
      if (edges > 20)
        noise_on = 1'b0;
      if ((we === 1'b1 || re === 1'b1) && ready !== 1'b1 && a !== 6'b111111)
        search_clean = 1'b0;
      if (ready !== 1'b1 && (we === 1'bx || re === 1'bx))
        search_clean = 1'b0;
    end

    check(search_clean, $sformatf("pass %0d: search touched a word other than 63", pass_code));
    check(edges == (expect_fail ? FAIL_CYCLES + 1 : SEARCH_CYCLES + 1),
          $sformatf("pass %0d: READY after %0d edges", pass_code, edges));
    check(ready === 1'b1, $sformatf("pass %0d: READY %b", pass_code, ready));
    check(fail === expect_fail, $sformatf("pass %0d: FAIL %b", pass_code, fail));
    check(code === 5'(expected_code),
          $sformatf("pass %0d: CODE %0d, expected %0d", pass_code, code, expected_code));
    check(pw === code, $sformatf("pass %0d: PW %0d with CODE %0d", pass_code, pw, code));
    check(we === 1'b0 && re === 1'b0, $sformatf("pass %0d: command at READY", pass_code));

    // User pattern: operation i reaches the macro at edge 1 + i after the
    // pattern first sees READY, and its read data is sampled at edge 2 + i.
    if (!expect_fail) begin
      @(negedge clk);
      #1;
      check(we === 1'b0 && re === 1'b0, $sformatf("pass %0d: command before the pattern", pass_code));
      for (int edge_index = 1; edge_index <= OPERATIONS + 1; edge_index++) begin
        @(negedge clk);
        if (edge_index >= 2 && edge_index - 2 >= 16 && (edge_index - 2 < 32 || edge_index - 2 >= 36))
          check(q === expected_read(edge_index - 2),
                $sformatf("pass %0d: operation %0d read %h, expected %h",
                          pass_code, edge_index - 2, q, expected_read(edge_index - 2)));
        #1;
        if (edge_index <= OPERATIONS)
          check((we | re) === 1'b1 && pw === code,
                $sformatf("pass %0d: operation %0d not presented", pass_code, edge_index - 1));
      end
      @(negedge clk);
      #1;
      check(we === 1'b0 && re === 1'b0, $sformatf("pass %0d: command after the pattern", pass_code));
    end
  endtask

  // CASES
  // The model's smallest passing code at each corner, then the ends of the range.
  `include "fossa_model_codes.svh"

  int edge_codes [7] = '{0, 1, 7, 15, 30, 31, NEVER};

  initial begin
    noise_on = 1'b1;
    for (int corner = 0; corner < MODEL_CORNERS; corner++) begin
      $display("model pass code %0d at %s", model_pass_code(corner), model_corner(corner));
      run_case(model_pass_code(corner));
    end
    foreach (edge_codes[i])
      run_case(edge_codes[i]);

    if (passed + failed == 0)
      failed = 1;
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "time-out after %0d passed, %0d failed", passed, failed);
  end

endmodule
