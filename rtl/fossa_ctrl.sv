// Fossa controller: start-up pulse code search, then the registered user port.
module fossa_ctrl #(
  parameter int unsigned MARGIN = 3
) (
  input  logic       clk,
  input  logic       rst_n,

  // USER PORT
  input  logic [5:0] u_a,
  input  logic [3:0] u_d,
  input  logic       u_we,
  input  logic       u_re,

  // MACRO SIDE
  output logic [5:0] a,
  output logic [3:0] d,
  output logic       we,
  output logic       re,
  output logic [4:0] pw,
  input  logic [3:0] q,

  // STATUS
  output logic       ready,
  output logic       fail,
  output logic [4:0] code
);

  logic [5:0] search_a;
  logic [3:0] search_d;
  logic       search_we, search_re;
  logic [4:0] search_pw;

  logic [5:0] user_a;
  logic [3:0] user_d;
  logic       user_we, user_re;

  fossa_search #(.MARGIN(MARGIN)) search (
    .clk  (clk),
    .rst_n(rst_n),
    .q    (q),
    .a    (search_a),
    .d    (search_d),
    .we   (search_we),
    .re   (search_re),
    .pw   (search_pw),
    .done (ready),
    .fail (fail),
    .code (code)
  );

  // USER PORT REGISTER
  // Commands are taken only once ready is already high, so nothing the user
  // presented during the search reaches the macro.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      user_a  <= '0;
      user_d  <= '0;
      user_we <= 1'b0;
      user_re <= 1'b0;
    end else begin
      user_a  <= u_a;
      user_d  <= u_d;
      user_we <= u_we & ready;
      user_re <= u_re & ready;
    end

  // MACRO SELECT
  assign a  = ready ? user_a  : search_a;
  assign d  = ready ? user_d  : search_d;
  assign we = ready ? user_we : search_we;
  assign re = ready ? user_re : search_re;
  assign pw = search_pw;

endmodule
