`timescale 1ns/1ps

// User-port stimulus for the co-simulation: writes and reads every row once, then one shared row.
module fossa_pattern (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  output logic [5:0] u_a,
  output logic [3:0] u_d,
  output logic       u_we,
  output logic       u_re
);

  localparam int OPERATIONS = 40;

  logic [5:0] step;

  function automatic logic [3:0] row_data(input logic [3:0] row);
    case (row[3:2])
      2'd0:    return 4'h5;
      2'd1:    return 4'hA;
      2'd2:    return 4'h3;
      default: return 4'hC;
    endcase
  endfunction

  function automatic logic [3:0] shared_data(input logic [1:0] group);
    case (group)
      2'd0:    return 4'h6;
      2'd1:    return 4'h9;
      2'd2:    return 4'hE;
      default: return 4'h1;
    endcase
  endfunction

  // OPERATION LIST
  // Steps 0 to 15 write rows 0 to 15, 16 to 31 read them back in the same
  // order, 32 to 35 write the four groups of row 9 and 36 to 39 read them.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= '0;
      u_a  <= '0;
      u_d  <= '0;
      u_we <= 1'b0;
      u_re <= 1'b0;
    end else if (ready && step < 6'(OPERATIONS)) begin
      step <= step + 6'd1;
      u_we <= 1'b0;
      u_re <= 1'b0;
      if (step < 6'd32) begin
        u_a <= {step[3:0], step[1:0]};
        u_d <= row_data(step[3:0]);
        if (step < 6'd16)
          u_we <= 1'b1;
        else
          u_re <= 1'b1;
      end else begin
        u_a <= {4'd9, step[1:0]};
        u_d <= shared_data(step[1:0]);
        if (step < 6'd36)
          u_we <= 1'b1;
        else
          u_re <= 1'b1;
      end
    end else begin
      u_we <= 1'b0;
      u_re <= 1'b0;
    end

endmodule
